[checks]
arc_pct = 5
arc_ps = 2
