# ROVIT

ROVIT measures temperature inversion in IHP SG13G2 combinational cells with ngspice and judges the corner-selection methods of the reference notes against direct transistor-level runs. It is one C++17 program, `rovit`, with SPICE deck templates in `decks/`, Tcl for OpenSTA in `sta/` and study files in `study/`. Every delay it reports comes from its own ngspice runs on the kit's plain transistor netlists, read in place under `$PDK_ROOT/ihp-sg13g2`.

What is built today is the characterisation engine and its first four cells. `rovit characterize` renders arc and pin-capacitance decks from the templates, runs them in a job pool with a cache keyed by the SHA-256 of the deck text, refines each cell's grid at `ss_1p08V_m40C`, and writes one NLDM Liberty file per corner point to `build/lib/<corner>/rovit_<corner>.lib`. The sweep engine, the method comparison and the guidance report are not built yet, and `signoff/pending` lists them row by row.

## Commands

The two commands below install the Debian packages they need (with `apt-get`, as root or through `sudo`), build the program and run.

| command | what it does |
|---|---|
| `bash scripts/study.sh` | the main job: characterises `study/default.toml` (the built cells at the kit's six process and supply pairs and -40, 0, 25, 85 and 125 C, 30 libraries) and runs the own checks on every library it writes |
| `bash scripts/test.sh` | builds and runs the unit tests under `ctest` |

`bash scripts/study.sh study/ci.toml` runs the fixed CI sample instead. `.ci/run` runs the tests, characterises `study/ci.toml`, runs the own checks and `signoff run signoff/rovit.toml`, and prints `signoff/pending`.

The program needs these tools on PATH: ngspice 45, OpenSTA (`sta`), Yosys, and `signoff`, the machine's sign-off command. `signoff` is the project's sign-off for every Liberty file that CI writes. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the verdict is `SIGNOFF OPEN` at best.

Every library package that the specification names was served by Debian: CLI11, toml++, GoogleTest, OpenSSL (SHA-256), fmt and matplotlib. matplotlib is installed for the plots of the sweep, which are not drawn yet.

## Subcommands

| subcommand | output |
|---|---|
| `rovit characterize STUDY` | `build/lib/<corner>/rovit_<corner>.lib` with the study's exclusions applied, `build/lib-full/` with every arc for the own checks, `build/lib/grids.toml` and `build/lib/refinement.txt` |
| `rovit check-unseen STUDY [--seed N]` | every timing group of every library at four points per group strictly inside grid cells, OpenSTA against direct ngspice runs; `build/checks/unseen.txt` |
| `rovit check-map STUDY` | Yosys and ABC map `tests/cases/map_small.v` onto every written library |
| `rovit check-pincap STUDY` | charge-over-swing pin capacitance of one pin against the mean of a small-signal sweep; `build/checks/pin_cap.txt` |

`-j N` sets the number of ngspice workers (default: the cores), and `--build DIR` the build folder (default `build`). The seed of `check-unseen` is fixed at 1 for the gate, and another seed draws new points as a score.

## Characterisation

Arcs come from the function in the study file. Every side state of every input pin gets a timing group with `when` and `sdf_cond`, and each pin gets one group without `when` whose tables hold, point by point, the greatest value over its side states. Each table takes its own greatest, because the side state with the greatest delay often has a smaller slew than another one. The input is a straight ramp whose 20 to 80% time equals the `index_1` value, the load is a capacitor, delay is taken between the 50% points and transition between the 20% and 80% points, as the kit's header gives them.

Each cell starts from its index in the kit's typical library with loads of 4 and 8 fF added. At `ss_1p08V_m40C`, every interval midpoint and every cell centre is simulated and compared with bilinear interpolation, and a midpoint is inserted where the miss exceeds 2.5% or 1 ps. A centre miss is charged to the axis along which it misses its midline neighbours. Passes repeat up to four times, and the refined indexes are used at every corner point. A cell still above the bound after the fourth pass is left out of every written library, and the command fails until the study lists it.

A cell, pin or timing group that misses a bound is left out of the written libraries through an `[[exclude]]` entry in the study file, which carries its measured error, and stands on `signoff/pending` by name.

## Records

The figures below come from one `.ci/run` on a clean clone at commit e5a61d3 on 2026-12-19, with an empty `HOME`, pinned to two cores (`taskset -c 0,1`). It took 11 min 19 s and ended with exit 0 and `SIGNOFF OPEN`, whose only open items are the four cells not built yet.

| what | covered |
|---|---|
| cells | `sg13g2_nand3_1`, `sg13g2_a21oi_1` (study), `sg13g2_inv_1`, `sg13g2_nand2_1` (mapping) |
| timing groups | 19 per library: 9 pins without `when` and 10 side states with `when` and `sdf_cond`, all combinational and unate |
| tables | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` on each cell's refined grid (12x11 to 14x16); pin `capacitance`, `rise_capacitance`, `fall_capacitance`; `max_capacitance` and `max_transition` on outputs |
| corner points | the six of `signoff/rovit.limits.toml` in CI; 30 in the default study |
| format | NLDM Liberty, read by OpenSTA and Yosys |

| corner point | kit median error (signoff) | worst unseen-point error (seed 1) |
|---|---|---|
| `tt_1p20V_25C` | 4.50% | +4.32% (+1.25 ps), nand3 A with B&C, `rise_transition` |
| `ss_1p08V_125C` | 3.57% | -1.67% (-7.29 ps), nand3 A without `when`, `cell_rise` |
| `ff_1p32V_m40C` | 4.74% | -1.62% (-0.95 ps), a21oi B1 with A1&!A2, `cell_fall` |
| `ss_1p08V_m40C` | not shipped by the kit | +1.61% (+0.73 ps), nand3 C with A&B, `rise_transition` |
| `ff_1p32V_125C` | not shipped by the kit | +1.97% (+0.82 ps), nand3 A with B&C, `fall_transition` |
| `ss_1p08V_25C` | not shipped by the kit | +2.02% (+0.58 ps), nand3 A with B&C, `rise_transition` |

The kit median is signoff's `reference` figure against the shipped tables (bound 25% for plain netlists). The unseen-point bound is 5% or 2 ps, whichever is larger, and all 114 timing groups met it. signoff's `arcs` check passed 966 items and `logic` 24. Yosys mapped `tests/cases/map_small.v` onto all six libraries. The charge-over-swing capacitance of nand3 pin A at `tt_1p20V_25C` was 3.750 fF (rise) and 3.751 fF (fall) against 3.749 fF from the small-signal sweep, 0.03% and 0.05% apart (bound 5%).

The default study's 30 libraries are covered by the report on unseen points in `reports/`.
