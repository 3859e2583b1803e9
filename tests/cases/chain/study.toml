name = "chain"
kit = "ihp-sg13g2"
refine_corner = "ss_1p08V_m40C"

[grid]
extra_loads = [0.004, 0.008]
refine_pct = 2.5
refine_ps = 1.0
refine_passes = 4
stop_time_doublings = 3
pin_fit_ladder = [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5, 1.65, 1.8]   # times the estimate (design review Q1)
pin_fit_estimate_pf = 0.003   # where the first ladder of every pin lies
pin_fit_extensions = 3        # ladder extensions before a fit fails
waveform_density_pct = 0.1

[checks]
arc_pct = 5
arc_ps = 2
unseen_per_arc = 4
pin_place_pct = 3
place_search_rounds = 6
place_search_pct = 2
max_cap_cell = "sg13g2_nand3_1"
max_cap_corner = "ss_1p08V_m40C"
max_cap_pct = 2
chain_pct = 10

[checks.pin_place_bench]
deck = "tests/cases/pin_in_place/lumped_tt_1p20V_25C.sp"
corner = "tt_1p20V_25C"
capacitance_pf = 0.003
pct = 0.5

[checks.pin_fit_bench]   # parsed only: no deck of this name is run
deck = "tests/cases/pin_fit/parsed_only.sp"
corner = "tt_1p20V_25C"
cell = "sg13g2_nand3_1"
pin = "A"
edge = "fall"
pct = 1

[checks.chain_bench]
deck = "tests/cases/chain_slews_nand3_tt_1p20V_25C.sp"
cell = "sg13g2_nand3_1"
corner = "tt_1p20V_25C"
pct = 2

[checks.leakage_bench]
cell = "sg13g2_nand3_1"
corner = "tt_1p20V_25C"
state = "A=1 B=1 C=1"
pct = 5

# CELLS
[[cell]]
name = "sg13g2_nand3_1"
output = "Y"
function = "!(A*B*C)"
role = "study"
drive = 1
chain_pin = "A"
chain_stage_ps = [161, 157]

[[cell]]
name = "sg13g2_a21oi_1"
output = "Y"
function = "!((A1*A2)+B1)"
role = "study"
drive = 1
chain_pin = "A1"
chain_stage_ps = [175, 174]

# CORNERS
[[corner]]
name = "tt_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss_1p08V_m40C"
process = "ss"
vdd = 1.08
temp = -40

# EXCLUSIONS
[[exclude]]
cell = "sg13g2_a21oi_1"
corner = "ss_1p08V_m40C"
error = "-11.2% (falling launch)"

# SWEEP
[sweep]
cells = ["sg13g2_nand3_1"]
processes = ["ss"]
supplies = [1.08, 1.20]
wire_load = "0_1k"
fanout = 4
resolution_supply = 1.08
resolution_temp = 20
resolution_floor_pct = 0.1
neighbour_pct = 0.3
bench_pct = 0.5

[[sweep.bench]]
deck = "tests/cases/chain_nand3_tt_1p20V_20C.sp"
cell = "sg13g2_nand3_1"
process = "ss"
supply = 1.08
temp = 20
