# ROVIT

ROVIT measures temperature inversion in IHP SG13G2 combinational cells with ngspice and judges the corner-selection methods of the reference notes against direct transistor-level runs. It is one C++17 program, `rovit`, with SPICE deck templates in `decks/`, Tcl for OpenSTA in `sta/` and study files in `study/`. Every delay it reports comes from its own ngspice runs on the kit's plain transistor netlists, read in place under `$PDK_ROOT/ihp-sg13g2`.

What is built today is the characterisation engine and its first four cells. `rovit characterize` renders arc and pin-capacitance decks from the templates, runs them in a job pool with a cache keyed by the SHA-256 of the deck text, refines each cell's grid at `ss_1p08V_m40C`, and writes one NLDM Liberty file per corner point to `build/lib/<corner>/rovit_<corner>.lib`. The sweep engine, the method comparison and the guidance report are not built yet; `signoff/pending` lists them row by row.

## Commands

The two commands below install the Debian packages they need (with `apt-get`, as root or through `sudo`), build the program and run.

| command | what it does |
|---|---|
| `bash scripts/study.sh` | the main job: characterises `study/default.toml` (the built cells at the kit's six process and supply pairs and -40, 0, 25, 85 and 125 C, 30 libraries) and runs the own checks on every library it writes |
| `bash scripts/test.sh` | builds and runs the unit tests under `ctest` |

`bash scripts/study.sh study/ci.toml` runs the fixed CI sample instead. `.ci/run` runs the tests, characterises `study/ci.toml`, runs the own checks and `signoff run signoff/rovit.toml`, and prints `signoff/pending`.

The program needs these tools on PATH: ngspice 45, OpenSTA (`sta`), Yosys, and `signoff`, the machine's sign-off command. `signoff` is the project's sign-off for every Liberty file that CI writes. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the verdict is `SIGNOFF OPEN` at best.

Every library package that the specification names was served by Debian: CLI11, toml++, GoogleTest, OpenSSL (SHA-256), fmt and matplotlib.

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

Each cell starts from its index in the kit's typical library with loads of 4 and 8 fF added. At `ss_1p08V_m40C`, every interval midpoint and every cell centre is simulated and compared with bilinear interpolation, and a midpoint is inserted where the miss exceeds 2.5% or 1 ps. A centre miss is charged to the axis along which it misses its midline neighbours. Passes repeat up to four times, and the refined indexes are used at every corner point.

A cell, pin or timing group that misses a bound is left out of the written libraries through an `[[exclude]]` entry in the study file, which carries its measured error, and stands on `signoff/pending` by name.

## Records

Figures below come from `.ci/run` and name their run.

| figure | value | run |
|---|---|---|
| `.ci/run` on two cores (`taskset -c 0,1`) | to be recorded | |
