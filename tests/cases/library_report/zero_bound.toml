[checks]
arc_pct = 0
arc_ps = 2
