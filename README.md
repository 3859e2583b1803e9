# ROVIT

ROVIT measures temperature inversion in IHP SG13G2 combinational cells with ngspice and judges the corner-selection methods of the reference notes against direct transistor-level runs. It is one C++17 program, `rovit`, with SPICE deck templates in `decks/`, Tcl for OpenSTA in `sta/` and study files in `study/`. Every delay it reports comes from its own ngspice runs on the kit's plain transistor netlists, read in place under `$PDK_ROOT/ihp-sg13g2`.

What is built today is Release 1, the sweep, and the libraries of Release 2: both committed studies characterise all eight cells, the six study cells (`sg13g2_nand3_1`, `sg13g2_a21oi_1`, `sg13g2_o21ai_1`, `sg13g2_mux2_1`, `sg13g2_xor2_1`, `sg13g2_buf_8`) and the two mapping cells (`sg13g2_inv_1`, `sg13g2_nand2_1`), at every corner point, with leakage. `sg13g2_xor2_1`, `sg13g2_mux2_1` and `sg13g2_buf_8` are left out of the written library at the corner points where the in-place pin check finds a pin edge outside its bounds, each named on `signoff/pending` with its error (design review N16, N23). `rovit sweep` runs a fanout-of-four chain of each of the six study cells over temperature at every process corner and supply, and finds each curve's inversion point and worse end, the supply at which the -40 C and 125 C delays are equal, and the error of the temperature spline against direct runs. `rovit characterize` writes one NLDM Liberty file per corner point to `build/lib/<corner>/rovit_<corner>.lib`, with driver waveforms from the kit's own inverter at that corner, and the own checks hold those libraries to direct runs between grid points, in place behind a real driver and along the sweep's chain. Both render their decks from the templates in `decks/` and run them in one job pool with a cache keyed by the SHA-256 of the deck text. The method comparison and the guidance report are not built yet, and `signoff/pending` lists them row by row.

## Commands

The two commands below install the Debian packages they need (with `apt-get`, as root or through `sudo`), build the program and run.

| command | what it does |
|---|---|
| `bash scripts/study.sh` | the main job on `study/default.toml`: sweeps the six study cells (tt, ss and ff, seven supplies, 18 temperatures) with its consistency check, the inversion voltage and its direct check, draws the plots into `build/study/plots/` and the report tables into `build/study/inversion_tables.md`, refines the grids into `study/grids/default.toml`, characterises the eight cells at the kit's six process and supply pairs and -40, 0, 25, 85 and 125 C (30 libraries) runs the own checks on every library it writes and writes their table per library into `build/checks/library_tables.md` |
| `bash scripts/test.sh` | builds and runs the unit tests under `ctest` |

`bash scripts/study.sh study/ci.toml` runs the fixed CI sample instead, and rewrites `study/grids/ci.toml`. `.ci/run` runs the tests, sweeps `study/ci.toml` with the inversion voltage of nand3 and its direct check, draws the plots, characterises the sample on its committed grids, runs the own checks and `signoff run signoff/rovit.toml`, and prints `signoff/pending`.

The program needs these tools on PATH: ngspice 45, OpenSTA (`sta`), Yosys, and `signoff`, the machine's sign-off command. `signoff` is the project's sign-off for every Liberty file that CI writes. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the verdict is `SIGNOFF OPEN` at best.

Every library package that the specification names was served by Debian: CLI11, toml++, GoogleTest, OpenSSL (SHA-256), fmt and matplotlib. Debian installs matplotlib for its own Python, so the plot script runs under `/usr/bin/python3`. The temperature spline uses GSL's natural cubic spline (`gsl_interp_cspline`, Debian's `libgsl-dev`).

## Subcommands

| subcommand | output |
|---|---|
| `rovit sweep STUDY [--cell C] [--supply V]` | `build/study/sweep.csv`, `inversion.csv`, `resolution.csv`, `inversion_voltage.csv`, `inversion_g.csv` and `curve_error.csv`; the options run a part of the study's sweep, and `--supply` leaves out the inversion voltage and the spline errors, which need every supply |
| `rovit check-sweep STUDY` | each curve point against its neighbours, the corner order and the hand-written benches; `build/checks/sweep.txt` |
| `rovit check-inversion STUDY` | direct runs at -40 C and 125 C at every inversion voltage; `build/checks/inversion_voltage.csv` |
| `/usr/bin/python3 plots/plot_study.py build/study` | U curves per cell and process, g(V) per cell and the spline error histograms per process, as PNG files in `build/study/plots/` |
| `python3 scripts/inversion_report.py build/study` | the tables of `reports/inversion.md` in Markdown |
| `python3 scripts/library_report.py build/checks STUDY` | one row per written library with the worst unseen-point error, the worst chain timing error and the mean and range of the signed ones, and the in-place arc and pin errors nearest their bounds, the table of `reports/default_study.md`, and after it one line with the least margin in points to the pin delay, pin slew and chain timing bounds over every library (on a tie the earlier row wins, chain rows ahead of pin rows); pin edges of left-out cells are counted apart (`2 of 16, 2 left out` is two misses of written cells among 16 pin edges, of which two are left out) and set neither the nearest pin error nor the least margin; fails on a missing, garbled or inconsistent input and on a left-out cell whose pin edges all pass |
| `python3 scripts/written_cells.py STUDY` | a table of the cells that the study writes at each corner point and those that its `[[exclude]]` entries leave out, for `reports/default_study.md`; fails on a missing or garbled file, an entry whose cell is not characterised or whose corner is not the study's, and a cell left out twice at one corner point |
| `rovit refine STUDY` | the refined grids at the study's refine corner, written into the committed file that the study names, and `build/lib/refinement.txt` |
| `rovit characterize STUDY` | `build/lib/<corner>/rovit_<corner>.lib` with the study's exclusions applied, `driver_waveforms.csv`, `pin_capacitance.csv` and `pin_fit.csv` beside it, `build/lib-full/` with every arc for the own checks, `build/lib/grids.toml` and `build/lib/refinement.txt` |
| `rovit waveforms STUDY` | the driver waveform search and its point-density check at every corner point; `build/lib/<corner>/driver_waveforms.csv` |
| `rovit check-unseen STUDY [--seed N]` | every timing group of every library at four points per group strictly inside grid cells, OpenSTA against direct ngspice runs; `build/checks/unseen.txt` |
| `rovit check-map STUDY [--design V] [--require-cell C]` | Yosys and ABC map `tests/cases/map_small.v`, or the design named, onto every written library and print the cells placed; `--require-cell` (repeatable) fails a library onto which the mapping places none of that cell |
| `rovit check-chain STUDY` | the sweep's chain of every characterised cell, timed by OpenSTA on every written library, against direct chain runs with two dummy loads; `build/checks/chain_timing.csv` and `build/checks/chain_bench.csv` |
| `rovit check-pin-in-place STUDY` | driver delay and pin slew into the real pin against the written capacitance, failing on any miss of a written cell and on a left-out cell that passes; `build/checks/pin_in_place.csv` and `pin_in_place.txt` |
| `rovit check-arcs-in-place STUDY` | one arc of each characterised cell at two slews, driven in place, against OpenSTA; `build/checks/arcs_in_place.csv` and `arcs_in_place.txt` |
| `rovit check-maxcap STUDY` | the slowest output transition of one cell at its written `max_capacitance` against `max_transition`; `build/checks/max_capacitance.csv` and `max_capacitance.txt` |
| `rovit check-leakage STUDY` | a transient run of one cell in one input state (`[checks.leakage_bench]`) against its written `leakage_power`; `build/checks/leakage.txt` |
| `rovit arc-in-place STUDY --corner C --cell X --driver-load PF --load PF` | one in-place deck at a fixed driver load, both pin edges against OpenSTA, printed |

`-j N` sets the number of ngspice workers (default: the cores), and `--build DIR` the build folder (default `build`). The seed of `check-unseen` is fixed at 1 for the gate, and another seed draws new points as a score.

Every subcommand reads the study file before it runs anything, and a cell function that does not parse is refused there with the file, the table and the cell named. Every supply of the study (`[[corner]]` `vdd`, `[sweep] supplies` and `inversion_supplies`) must lie from 0.90 to 1.65 V. The kit characterises its own cells with these models up to 1.65 V, 10% above the 1.5 V drain-source maximum of the model card, and 0.90 V is the lowest supply at which the sweep's own checks have run on them. Corner points and sweep temperatures must lie from -40 to 125 C, the range of the models. A study that sets `allow_extrapolation = true` may go up to 150 C, and the library of a corner point above 125 C says in its `comment` that its temperature is an extrapolation of the models.

## Job pool and cache

Every ngspice run goes through one job pool. `rovit` runs `ngspice -b deck.sp` in a run folder per worker, `build/runs/worker-N/`, which holds a copy of the kit's `.spiceinit`, with `PDK=ihp-sg13g2`, `PDK_ROOT` and `OMP_NUM_THREADS=1` set. The folder also holds `mos_tt.lib`, `mos_ss.lib` and `mos_ff.lib`, the lines of those sections of the kit's `cornerMOSlv.lib` with the files they include named by path, and the decks include one of them where the kit's decks write `.lib cornerMOSlv.lib mos_tt`. ngspice reads every section's files for a `.lib` line, which took about 0.2 s of every start, and the section file gives the same measures to every printed digit (design review N20). A deck kept in `build/failed/` needs these files beside it to run again by hand. One `rovit` process owns a build folder at a time. It holds a lock on `build/.lock`, which records its process id and command, and a second run on the same folder stops before it starts anything, with the holder named. Two runs in parallel need two `--build` folders.

A finished job writes its measurements to `build/cache/<first two hex digits>/<key>.meas`, where the key is the SHA-256 of the full deck text and of the model section files beside it. The entry begins with its key and the deck's title line, and ends with a count of its values. An entry that records another key or title, or is cut short or garbled, is rejected with a line that names it, and the deck runs again and replaces it. A failed job writes nothing to the cache, and its deck and log are kept in `build/failed/`.

Before any transient, every command that simulates cells runs a DC check of each cell's function, `decks/logic.sp`. One deck per cell, process and supply places the cell once per input state and runs an operating point at each temperature to be used: the study's corner points for characterised cells, and -40 and 125 C at each sweep process and supply for swept cells. An output must settle at or above 90% of the supply where the function gives 1, and at or below 10% where it gives 0, else the command stops with the study file, the cell, the point, the input state and the voltage named. The CI study's 22 decks take about 2 s on eight cores, and later commands read them from the cache.

ngspice, OpenSTA and Yosys are each looked up on PATH before they start, so a missing tool is named as such. A non-zero exit is reported with its status, and a run ended by a signal with the signal's name. Each tool runs in a process group of its own. SIGINT, SIGTERM or SIGHUP sent to `rovit` ends every tool it started, waits for them, and exits with 128 plus the signal number, so a stopped run leaves no cache entry and no half-written file under its final name.

## Sweep

A curve is the chain delay of one launch edge of one cell at one process corner and supply, over the sweep temperatures (-40 to 120 C in 10 C steps, and 125 C). `decks/chain.sp` holds eight copies of the cell in series through its chain pin. Each net carries the next stage, three dummy copies of the cell on the same pin and the wire capacitance of the kit's `0_1k` wire-load model at fanout four (0.0001 pF per unit times 30.53 units, 3.05 fF). Stage 8 has a fourth dummy in place of a ninth stage. Stages 1 and 2 shape the edge from an ideal ramp, and the delay is taken from the output of stage 2 to the output of stage 7 at the header's output thresholds. Each deck launches a rising and then a falling edge, so every temperature gives two curves' points.

The side inputs come from the function in the study file: the first assignment in ascending binary order under which the chain pin controls the output, a non-inverting one where the function has one.

| cell | chain pin | side inputs | stage sense |
|---|---|---|---|
| `sg13g2_a21oi_1` | A1 | A2=1, B1=0 | inverting |
| `sg13g2_o21ai_1` | A1 | A2=0, B1=1 | inverting |
| `sg13g2_mux2_1` | A0 | A1=0, S=0 | non-inverting |
| `sg13g2_xor2_1` | A | B=0 | non-inverting |
| `sg13g2_nand3_1` | A | B=1, C=1 | inverting |
| `sg13g2_buf_8` | A | none | non-inverting |

One deck covers one curve. Its `.control` block sets `option temp` and runs one transient per temperature, because setting up the 33-cell chain costs about as much as two transients. The cell's `chain_stage_ps` gives its stage delays after a rising and after a falling launch at tt, 1.20 V, 25 C, and a supply law per process scales them. The maximum step is a twelfth of the faster launch's stage, and the windows hold twelve stages of the slower one. The step does not change with temperature, so each curve is simulated on one time grid. A missing crossing, or a stage 8 still below 90% of the swing when the second edge is launched, doubles the windows and runs the deck again, at most three times.

The resolution of the sweep is measured in every run. For each cell and process, the deck at 1.20 V and 20 C runs again at half the step, and the larger relative change of the two delays, at least 0.1%, is that cell's and process's resolution.

The analysis of a curve follows the architecture. A natural cubic spline runs through the points. The inversion point is the spline's minimum in the intervals beside the least grid point, with the span of temperatures whose delay lies within the resolution of that minimum. A minimum at -40 C is `none` (no inversion in range) and one at 125 C is `whole_range` (the delay falls over the whole range). An interior minimum is `interior` only where the -40 C delay lies more than the resolution above it, and `none` otherwise. The worse end is the greater of the -40 C and 125 C delays, or `tie` where they differ by less than the resolution. Rows above 125 C, which a study with `allow_extrapolation` may request up to 150 C, are labelled an extrapolation of the models and left out of the analysis.

| file | one row per | columns |
|---|---|---|
| `sweep.csv` | cell, process, supply, temperature and edge, with the mean of both edges as a summary row | `cell`, `process`, `supply_V`, `temperature_C`, `edge`, `delay_ps`, `kind`, `model_range` |
| `inversion.csv` | cell, process, supply and launch edge | `inversion`, `inversion_point_C`, `minimum_delay_ps`, `span_low_C`, `span_high_C`, `worse_end`, `delay_m40C_ps`, `delay_125C_ps`, `difference_pct` (cold against hot), `resolution_pct` |
| `resolution.csv` | cell and process | the change of each edge at half the step, and the resolution |
| `inversion_voltage.csv` | cell, process, launch edge and sign change of g | `sign_change` (`falling`, `rising` or `none`), the bracketing supplies and g there, `inversion_voltage_V`, `uncertainty_mV`, `bracket_mV`, `slope_ps_per_V`, `resolution_pct`, `steps` |
| `inversion_g.csv` | g value behind the inversion voltage | `supply_V`, both end delays, `g_ps`, `source` (`sweep`, `scan` or `bisection`) |
| `curve_error.csv` | curve, edge and direct temperature | `spline_ps`, `direct_ps`, `error_pct` (spline against direct), `resolution_pct`, `miss` |

`rovit check-sweep` judges `sweep.csv` and fails on any miss.

- Each point must lie within 0.3% of the quadratic through its three neighbours on one side, on either side where both have three.
- At equal cell, supply, temperature and edge, the ss delay must exceed the tt delay and the tt delay the ff delay.
- Two rows, nand3 at tt, 1.20 V, 20 C and at ff, 1.20 V, -40 C, must lie within 0.5% of the hand-written benches `tests/cases/chain_nand3_tt_1p20V_20C.sp` and `tests/cases/chain_nand3_ff_1p20V_m40C.sp`, which use `.temp` and a 4 ps step.

### Inversion voltage

The inversion voltage of a cell, process and launch edge is the supply at which g(V) = d(-40 C, V) - d(125 C, V) is zero. g is read first at every supply of `inversion_supplies` (by default the sweep's supplies), from the sweep's curves where the sweep ran that supply and from a deck at -40 and 125 C where it did not. Each pair of neighbouring supplies where g changes sign is then bisected with new decks at -40 and 125 C, ten steps from the pair, and every open bracket of a round runs in the same pool batch. Bisection supplies are rounded to 10 µV, so the deck holds exactly the supply that the bisection uses. The reported voltage is the linear root of g in the last bracket. Its uncertainty is the larger of that bracket and the resolution of the delays (as a fraction of the mean end delay) over the slope of g across the scan's pair, because the last bracket of 0.12 mV is finer than the delays can resolve. A cell, process and edge without a sign change has a `none` row with g at the first and last supply, and a curve whose g changes sign twice has two rows.

`rovit check-inversion` runs one deck at -40 C and one at 125 C at every reported voltage and fails where |d(-40 C) - d(125 C)| exceeds the resolution times their mean. It also fails where an inversion cell, process or edge has no row.

### Spline against direct runs

For every curve, one deck runs the chain at temperatures that the sweep never ran (`error_temperatures`, by default -35, 5, 45, 85 and 122.5 C, the last inside the half-width interval from 120 to 125 C). `curve_error.csv` holds the spline's value against each direct delay. The sweep prints the worst error per process and names every curve whose spline misses by more than its resolution. This is a finding and gates nothing.

### Plots

`plots/plot_study.py` reads the five CSV files and draws, with matplotlib only, one U-curve figure per cell and process (one colour per supply, rising launches solid and falling launches dashed, inversion points marked), one g(V) figure per cell with each inversion voltage and its uncertainty, and one histogram of spline errors per process with the resolution marked. Points above 125 C are drawn hollow, apart from the curve, in a band labelled an extrapolation of the models. The script fails on a missing, garbled or empty CSV before it draws anything. `scripts/inversion_report.py` turns the same files into the tables of `reports/inversion.md`.

### Planted faults

The planted faults `minus40_as_plus40`, `kelvin` and `ss_ff_swapped` are patches in `tests/faults/` and `[[fault]]` entries of `signoff/rovit.toml`. Each rebuilds `rovit` in the patched copy and reruns the sweep and this check on nand3 at 1.20 V, where only the decks that the patch changes miss the copied cache.

## Characterisation

Arcs come from the function in the study file. Every side state of every input pin gets a timing group with `when` and `sdf_cond`, and each pin gets one group without `when` whose tables hold, point by point, the greatest value over its side states. Each table takes its own greatest, because the side state with the greatest delay often has a smaller slew than another one. The load is a capacitor, delay is taken between the 50% points and transition between the 20% and 80% points, as the kit's header gives them.

A pin whose side states differ in sense is non-unate (S of `sg13g2_mux2_1` and both inputs of `sg13g2_xor2_1`). Each of its side states keeps its own group with `when`, `sdf_cond` and its own `positive_unate` or `negative_unate`, and only the group without `when` is `non_unate`. A Liberty group holds one table per output edge, so that group's `cell_rise` is the greatest over every side state of the output's rising edge, whichever input edge made it (an input rise in a positive state, an input fall in a negative one), and a reader times both output edges after either input edge. OpenSTA 3.1 still merges into the output pin the slews of the edges that tied side inputs disable, so a path through a cell with a tied side input is timed with every other edge from that pin to the output disabled (`set_disable_timing`), as `sta/chain.tcl` does. With the ties alone, the falling launch of the xor2 chain with B tied low reads past the 10% bound at `ss_1p08V_m40C` (design review N14). The unseen-point check holds the group without `when` to that greatest value after both input edges. The in-place arc check refuses a library whose group of a side state carries another sense than the state, and the library reader refuses a group without a known `timing_sense` or with `when` and `sdf_cond` apart.

### Driver waveforms

The input edge of every arc deck has the shape of a gate output, because a straight ramp with the same 20-80% time drives a cell faster than a gate does. Each library carries its own edges as two `normalized_driver_waveform` groups, `driver_rise` and `driver_fall`, on the template `driver_waveform` (`input_net_transition` by `normalized_voltage`), and every input pin names them with `driver_waveform_rise` and `driver_waveform_fall`. Their slews are the seven of the kit's index, the start of every grid.

`decks/waveform.sp` runs, at the library's own process, supply and temperature, an ideal 20 ps ramp into two shaping `sg13g2_inv_1` stages and the reference driver `sg13g2_inv_1`, whose output carries a capacitor. It is paced like the arc decks, with a maximum step of a fortieth of the slew, at least the fixed step (2 ps or a fortieth of the slew, whichever is less) and at most sixteen times it (design review N22). One copy of the chain is measured on its rising output edge and another on its falling one, each with its own capacitor, so the two edges are found apart. The capacitor that makes the edge's 20-80% time equal the slew is found by a secant search of at most 8 rounds that stops within 0.5% (two rounds were enough at every CI corner point). A stronger kit inverter (`sg13g2_inv_2`, `_4`, `_8`) would take over where `sg13g2_inv_1` is still too slow at the least load; at the CI corner points `sg13g2_inv_1` reaches 18.6 ps with less than 1 fF.

Each edge is normalised by one rule. The share of the swing travelled is taken as a running maximum, clipped to the rails, cut at 0.1% and 99.9% and rescaled to run from 0 to 1, and the edge is then stretched in time so that its 20-80% time equals the slew exactly. The deck measures the edge at 235 shares, and the library holds every other one (118 shares: 1/160 of the swing between 30% and 70%, where an inverter driven by a slow edge switches, 1/80 out to 10% and 90%, and closer again near the rails). `rovit characterize` drives `sg13g2_inv_1` at the fastest and the slowest slew and at its least and greatest load, with the written points on both edges and with every measured share on one edge at a time, at an eighth of the fixed step described below with ngspice's default tolerances, and fails where the written points move a delay by more than 0.1% (`waveform_density_pct`). The largest change was 0.034% at the CI corner points (`ss_1p08V_125C`) and 0.064% over the 30 of the default study (`ff_1p65V_85C`, 2.507 ns into 1 fF, 19.3 ps). The arc deck drives the pin with a B source, `pwl()` of time for each edge, shifted per load by two DC sources that hold the edges' starts in ns (design review N17). A PWL source sets a breakpoint at each of its points, where ngspice cuts its step, and the arc decks that used one took about twice the CPU time for the same figures (within 0.075% on the hand-written pair in `tests/cases/arc_source/`). ngspice's truncation error paces the arc decks' step (design review N19): each deck sets `reltol=1e-4`, `trtol=0.01` and `abstol=1e-10`, and its maximum step is sixteen times the fixed step, a thirtieth of the output's time scale or a quarter of the straight ramp of the slew, clamped to 0.25 to 20 ps. ngspice's truncation tolerance is `trtol` times the larger of `abstol` plus `reltol` times the current and `reltol` times the charge (at least `chgtol`) over the step, so these options bound the truncation error as `reltol=1e-6` and `trtol=1` did, while Newton's iterations stop at `reltol=1e-4` (design review N21). At the default `reltol` of 1e-3 the charge tolerance of a cell this small is loose enough that only the maximum step bounds the step, and at the fixed step the slews of the buffered `sg13g2_mux2_1` at its slowest slew came out up to 19.2% slow, because its 24 ps output edge took two steps. Against a sixteenth of the fixed step the paced deck of that arc (`tests/cases/step_bench/`) is within 0.22% on every delay and slew, where the fixed step misses by 19.2%; `StepBench.*` under ctest runs both.

An arc deck at a slew between two waveform slews uses, share by share, the linear interpolation of the two neighbouring rows in the slew, which is how a library reader interpolates the table, and all times in the decks are written with 12 significant digits. `build/lib/<corner>/driver_waveforms.csv` records each search: the slew, the edge, the inverter, its capacitor, the measured 20-80% time and the rounds. `rovit waveforms STUDY` runs only this step. A unit test holds both edges of the waveform deck, with 30.06 fF on each copy at `tt_1p20V_25C`, to the hand-written `tests/cases/ngspice/waveform_inv1_tt_1p20V_25C.sp` within 1%, and the two edges differ by a third there, so a swapped edge fails it.

### Pin capacitance and max_capacitance

Each input pin's `rise_capacitance` and `fall_capacitance` are fitted in place (design review Q1, Q7). OpenSTA loads a driver with one number per pin edge, and it times the receiving cell from its tables, which were measured with an ideal source on the pin. A real receiver loads its own input: its Miller charge flows while it switches, so its input edge slows just when it responds, which no table shows and NLDM can carry only in the driver's load. The written value is therefore the capacitance that gives a path its time, from the driver's input to the receiver's output, as far as the driver's delay and the pin's 20-80% time allow. At `ss_1p08V_m40C` one stage of the `sg13g2_inv_1` chain, driven by the chain's own edge into a capacitor of its net load, ran 7.9% slower and gave an 18.3% slower output edge than its table at the same input slew, and with values fitted to the driver's delay and the pin's slew alone the chains of inv_1, nand2 and nand3 read up to 15.0% fast.

For every pin, side state and edge, `decks/pin_fit.sp` runs an ideal 40 ps ramp, two shaping `sg13g2_inv_1` stages and the reference driver `sg13g2_inv_1` into the real pin, with the side inputs tied, the output loaded like a fanout of four and the chain's wire (`0_1k` at fanout four, 3.05 fF) beside the pin, as a net of a path always has. In the same deck the same three stages, copies of their own, drive each capacitor of a ladder with the same wire beside it, and behind each capacitor a voltage-controlled source copies its edge, unloaded, onto a copy of the cell in the same side state with the same output load, the way a table's source drives it. Every branch gives three figures: the driver delay to the pin, the 20-80% time of the pin's edge and the path delay from the driver's input to the cell's output. The ladder is the study's estimate times the ratios of `pin_fit_ladder` (eight, from 0.7 to 1.8, in both studies). Its figures are interpolated linearly in the capacitance between its points, and never outside them: where a figure of the real pin lies outside the ladder's range, the ladder gains a block of the same ratios on that side and every side state of the pin runs again, at most `pin_fit_extensions` (3) times, after which the characterisation fails with the pin edge named.

Among the capacitances at which every side state's driver delay error stays within 0.9 of its 3% bound and its slew error within 0.9 of the larger of 5% and 2 ps (the pin check's bounds, `pin_place_pct`, `arc_pct` and `arc_ps`, with a tenth left to the check's direct run), the written value is the one whose largest path delay error over the side states is least. Where no capacitance of the ladder keeps every state within that share, the value minimises the largest ratio of delay error to its bound and slew error to its bound over the states instead, and the pin check decides. Both choices are exact for the interpolated ladder: between ladder points every figure is a line, so the best value lies on an interval end, an end of the allowed part, a zero of one error or a crossing of two, and every such point is tried. `capacitance` is the mean of the two edges. In the CI characterisation of this program the path delay set 199 of the 216 written pin edges, at values 7 to 17% above those of the delay and slew fit before it (inv_1 A 9 to 14%), and the other 17 are xor2 B, mux2 S, buf_8 A and one xor2 A edge, whose cells the pin check leaves out at most corner points.

The fit runs twice per corner point. The first run loads the real pin's output with the chain's wire alone (`0_1k` at fanout four, 3.05 fF) around the estimate of every pin (`pin_fit_estimate_pf`, 3 fF); the second loads it with the wire and four times the larger of the pin's two first values, with its ladder around their mean, and gives the written values. All pins of a corner point go to the job pool together, a ladder at a time. `build/lib/<corner>/pin_capacitance.csv` holds each written value with the side state that binds it (the largest path delay error, or the largest ratio where the ratios set the value) and the output load, and `pin_fit.csv` one row per pin, edge and side state with the ladder's errors and ratio at the written value, the capacitances that match the real delay and the real slew on their own, the real pin's delay and slew, the ladder's range and points, the runs it took, whether the path delay set the value, the path delay error, the capacitance that matches the path delay and the real path delay.

Whether a cell is written rests on the in-place pin check's direct run of the written value, never on the ladder's interpolated ratio (design review Q6), so the two cannot fall on opposite sides of a bound. A pin edge whose direct run misses either bound leaves its cell out of that corner point's library through the study's `[[exclude]]` entry, with the errors of that run, and the cell stands on `signoff/pending`. No bound, ratio or ladder setting is chosen per cell or corner point.

The fit decks step as the arc decks do, paced by ngspice's truncation error with `reltol=1e-4`, `trtol=0.01` and `abstol=1e-10`, with a 10 ps bound on the step and windows of six output time constants. Against ten ladder ratios, a 3.2 ps bound and windows of twelve time constants, which took twice the CPU, the written values of the CI run moved by at most 0.13% (mux2 S rising) and by a median of 0.009% at `tt_1p20V_25C` and 0.006% at `ss_1p08V_125C` (both runs `rovit characterize study/ci.toml` with the program of this change, the first before the cut). Those two figures were measured on the delay and slew fit before the path delay, with the same decks less the copies. With a linear 2.5 fF capacitor in place of the cell's pin and ideal inverters in place of the cell and its copies, the fit returns 2.5010 fF rising and 2.5011 fF falling from a ladder around 2.3 fF (`PinFitDeck.LinearCapacitorFitsToItsValue`, a second simulation of the whole fit).

The hand-written `tests/cases/pin_fit/inv1_A_fall_tt_1p20V_25C.sp` finds the path-matched capacitance of inv_1 A falling at `tt_1p20V_25C` by its own search: ten bisections on direct runs at a fixed 0.1 ps step, on the path delay, which rises with the capacitance, with an ideal copying source and a copy of the inverter behind its capacitor. `rovit check-pin-in-place` holds the written fall capacitance of inv_1 A, which the path delay sets, within 1% of it (`[checks.pin_fit_bench]`). In the CI characterisation of this program the written value is 2.9199 fF and the bench's 2.9214 fF, 0.05% apart.

signoff's `arcs` check compares each written pin capacitance with its own charge over swing within a factor of 1.35. With the path-matched values all 86 compared pin values lie within it, the furthest a21oi B1 at `ff_1p32V_125C` (2.985 fF against a charge of 2.068 to 3.927 fF), so `signoff/rovit.toml` no longer takes capacitance out of the comparison. The figures come from `signoff run` with `--only arcs` on the libraries of the clean-clone CI run at 91ef6bf, whose configuration still took capacitance out; with the delay and slew fit before, 9 of 81 values lay beyond the factor, up to 1.43 times (inv_1 A).

`max_capacitance` of each output is the least load at which any of the cell's transition tables, read along any slew row with linear interpolation between loads, reaches `max_transition`, the top of the slew index, or the top of the load index where no table does. No load that the library allows then sends a slew beyond the table.

Each cell starts from its index in the kit's typical library with loads of 4 and 8 fF added. At `ss_1p08V_m40C`, every interval midpoint and every cell centre is simulated and compared with bilinear interpolation, and a midpoint is inserted where the miss exceeds 2.5% or 1 ps. A centre miss is charged to the axis along which it misses its midline neighbours. Passes repeat up to four times, and the refined indexes are used at every corner point. A cell still above the bound after the fourth pass is left out of every written library, and the command fails until the study lists it.

The refined grids are committed in `study/grids/<study>.toml`, written by `rovit refine`, which the main job runs. `rovit characterize` uses them without refining, and refuses them where the SHA-256 of the arc decks of the final grids at `ss_1p08V_m40C`, recorded in the file, differs from the decks that the build renders. A missing file, another refine corner, a characterised cell without a grid, a grid of a cell that is not characterised and an index that is empty, unsorted or not numeric are refused as well, each with the file and the cause named. A change to an arc deck, a threshold or the kit therefore needs `rovit refine` and the new file in the same commit. CI characterises on the committed grids, and the unseen-point check still judges every table of every CI library.

A cell, pin or timing group that misses a bound is left out of the written libraries through an `[[exclude]]` entry in the study file, which carries its measured error, and stands on `signoff/pending` by name. The library in `build/lib-full/<corner>/` keeps it, and the unseen-point, in-place, `max_capacitance` and leakage checks read that file, so a left-out cell is still judged.

### Leakage

Every written cell carries one `leakage_power` group per input state, with `when` in the form of the timing groups (`A&!B`), and `cell_leakage_power`, the mean over its states. The values are in the library's `leakage_power_unit`, which is copied from the kit (1pW), and a unit that does not read as a power stops the writer. `decks/leakage.sp` places one instance of the cell per input state at the library's process, supply and temperature, each on a supply source of its own, with every input tied to that source or to 0 and the output unloaded, and runs one operating point. The leakage of a state is the supply voltage times the current drawn from its source, so the gate leakage of the inputs held at 1 is included. A current that is missing, not finite or not positive stops the characterisation. The decks of a corner point, one per cell, run in one pool batch after its arc decks.

`rovit check-leakage` holds one state of one library to a second simulation. `decks/leakage_bench.sp` places the cell once, held in the state of `[checks.leakage_bench]`, and ramps its supply from 0 V within 1 ns, so the state is reached by the transient itself and not taken from an operating point. The run lasts 1 s, and `meas avg` takes the mean supply current over the whole of it. That mean times the supply must lie within `pct` of the written `leakage_power` of the state in `build/lib-full/<corner>/rovit_<corner>.lib`, which holds the cell even where the study leaves it out. This is the tighter test, because signoff compares three states only within a factor of 1.35. The command exits with 1 on a miss, on a missing library, cell or state, on a missing or garbled value or unit, and on a failed run. `build/checks/leakage.txt` names the library read and also gives the mean over the second half of the run, which shows how much the rise of the supply adds, and the written value of every other state.

| key | CI and default study |
|---|---|
| `cell` | `sg13g2_nand2_1` |
| `corner` | `tt_1p20V_25C` |
| `state` | `A=1 B=1` |
| `pct` | 5 |

With both inputs at 1 both pull-up devices are off and leak in parallel, and the state draws 2.45 times the leakage of its neighbour A=0 B=1 and 4.15 times that of A=1 B=0 (159.06 pW against 64.94 and 38.31 pW). A library that gave this state its neighbour's value would therefore miss by +145% or more, and one off by a factor of 2 by -50% or +100%.

These figures come from `rovit characterize study/ci.toml` and `rovit check-leakage study/ci.toml` with the program of commit ade39ee. The bench read 159.063 pW over the whole second and 159.057 pW over its second half, +0.004% from the written value. The same bench on copies of the study that name other cells, states and corners read within 0.13% of the written value. These were `sg13g2_nand2_1` A=1 B=1 (3.87 pW), `sg13g2_inv_1` A=1 (1.93 pW) and `sg13g2_nand3_1` A=0 B=0 C=1 (7.37 pW) at `ss_1p08V_m40C`, and `sg13g2_a21oi_1` A1=0 A2=1 B1=1 (22.7 nW) and `sg13g2_nand3_1` A=1 B=1 C=1 (66.7 nW) at `ff_1p32V_125C`. Over the six CI libraries the written states range from 1.93 pW (`sg13g2_inv_1` A=1 at `ss_1p08V_m40C`) to 66.7 nW (`sg13g2_nand3_1` A=1 B=1 C=1 at `ff_1p32V_125C`). OpenSTA (`sta -no_init -exit`) read all six libraries without a warning, and `rovit check-map` mapped onto them with Yosys. The kit's typical library, read for comparison only, gives 164.8, 67.8 and 43.4 pW for the three nand2 states above and 82.5 and 43.5 pW for `sg13g2_inv_1`, where the written `tt_1p20V_25C` values are 159.1, 64.9, 38.3, 79.5 and 40.7 pW. `.ci/run` and `scripts/study.sh` both run `check-leakage`; the CI run at fcbcda2 read the same +0.004% on the eight-cell library.

### Chain timing

`rovit check-chain` times the sweep's chain of every characterised cell with OpenSTA on every written library, the mapping cells `sg13g2_inv_1` and `sg13g2_nand2_1` included (chain pin A, with B=1 for nand2, and their `chain_stage_ps` read from chain runs at a 5 ps step as for the study cells), and holds it against a direct chain run at that library's process, supply and temperature. The netlist comes from the same chain description as `decks/chain.sp`: eight stages through the chain pin, three dummies on every stage output with the side inputs tied as the sweep ties them, a last cell on n8, and the `0_1k` wire at fanout four. We write it as structural Verilog with the side inputs as constants, plus a `set_load` of the wire on n1 to n8, so every net carries its pins and its wire in both runs. The input port gets the 20-80% time of the deck's ideal launch ramp as its transition, and stages 1 and 2 shape the edge on both sides.

The constants alone do not time the chain as the deck runs it (see Characterisation), so `sta/chain.tcl` first disables with `set_disable_timing`, on every instance of the chained cell, every edge from the chain pin to the output other than the one conditional edge that the tied inputs leave live: the group without `when` and the groups of the other side states. A cell with no side input keeps its one edge, and the check fails unless every instance of the cell kept its selection. The script then asks OpenSTA for the path from a rising and from a falling edge at n0 through the outputs of stages 2 and 7, and prints every point with its edge, arrival and slew at full precision. It asks for two paths per launch, so that a path through an edge that should be disabled shows up instead of hiding behind the worst one. The check requires exactly one path per launch edge with the deck's edge on every net, and it refuses any `Error` or `Warning` line, a missing line and an unreadable number. The delay runs from the output of stage 2 to the output of stage 7, and it is paired with the direct delay by the edge launched at n0, never by the edge at n7.

The direct delays come from chain decks at the library's process, supply and temperature, two per cell, process and supply, with the 20-80% times of n3 to n7 added. In the first every dummy drives its own fanout (four copies of the cell on the chain pin, side inputs tied) and the wire, as a chain net does. In the second every dummy drives one `sg13g2_inv_1` input and the wire, a lighter load, so the dummies switch within their net's edge and pull more of their Miller charge during it. Both must hold the 10% bound. OpenSTA's netlist is the same for both, since a dummy's output is off the path. The sweep's dummies drive nothing, so they switch within the input edge of their net and pull their whole Miller charge during it, which no pin capacitance can represent: on the sweep's chain the nand3 falling launch at `ss_1p08V_m40C` read 1282.4 ps directly against 1112.9 ps in OpenSTA (-13.2%), and on the loaded chain 1180.6 ps (-5.7%, design review row W10). The sweep's rows are therefore not reused, and the sweep's decks keep their text and cache keys. A hand-written deck, `tests/cases/chain_slews_nand3_tt_1p20V_25C.sp`, runs the same loaded nand3 chain at a 2 ps step from a faster launch ramp, and the chain run with fanout dummies at `tt_1p20V_25C` must agree with it.

| compared | bound | study key |
|---|---|---|
| OpenSTA delay n2 to n7 against the direct delay, each launch edge | 10% | `[checks] chain_pct` |
| chain run against the hand-written bench, both delays and the ten net transitions | 2% | `[checks.chain_bench] pct` |

The net slews are reported beside the delays and gate nothing. `build/checks/chain_timing.csv` holds one row per library, cell, dummy load (`dummy_load`, `fanout` or `inverter`) and launch edge, with OpenSTA's slews of n3 to n7 and the direct ones with their errors. stderr gets a line per library, cell and dummy load, and per library the worst error with the mean and range (least to greatest) of the signed errors of its launch edges, so a library whose paths all read fast shows as such. The check writes no summary file of its own, and `scripts/library_report.py` takes the same mean and range from the signed `error_pct` of `chain_timing.csv`. `build/checks/chain/` keeps the Verilog, the constraints and the OpenSTA logs. A chain that misses is left out of its library by an `[[exclude]]` entry with its cell, corner and error, and stands on `signoff/pending` as `rovit-spec:chain_timing:<cell>/<corner>`. `.ci/run` fails while such a row stands, and an excluded cell is not timed.

On the CI libraries of this program (`rovit check-chain study/ci.toml` after `rovit characterize`) the check timed 37 cell chains and 148 launch edges, and none read beyond 10%. With fanout dummies the errors run from -4.58% (buf_8, rising launch, `ss_1p08V_m40C`) to +1.09% with a mean of -1.68%; with inverter dummies from -7.51% (inv_1, rising launch, `ss_1p08V_m40C`) to +0.88% with a mean of -4.22%. The inverter dummies weigh most on the cells whose inputs drive a transistor stack directly: inv_1 reads a mean of -6.57% with them against -1.91% with fanout dummies, nand2 -5.82% and nand3 -5.22%, while the buffered inputs of mux2, xor2 and buf_8 read the same under both. OpenSTA reads the 740 net slews 27.4% fast to 2.1% slow (mean -10.9%), because the written value gives the path its time and the driver its delay, not the pin's edge its slew (design review Q2, Q7). On the libraries of the delay and slew fit before (6563f1c) the same check read 34 of 140 launch edges beyond 10%, the worst inv_1 at `ss_1p08V_m40C` with inverter dummies, -15.0%.
### Mapping

`rovit check-map` maps a design with Yosys and ABC onto every written library. ABC maps with its classic mapper, `abc -liberty LIB -script +strash;scorr;dc2;dretime;strash;dch,-f;map;topo`. Yosys's default `abc -liberty` (the `&nf` mapper) fails on a library that holds no buffer, which is every library from which `sg13g2_buf_8` is left out, `tt_1p20V_25C` among them. A library passes where Yosys finishes its script, no generic cell is left and at least one library cell is placed, and the cells placed are read from Yosys's `stat -json` and printed with their counts. `--require-cell` names a cell that the mapping must place at least once. `tests/cases/map_mux_xor.v`, a 2:1 mux of two XORs, is mapped naturally by one `sg13g2_mux2_1` and two `sg13g2_xor2_1`. ABC's `map` chooses by delay before area, so the cells it places differ from one corner point to another (see `reports/new_cells.md`).

## In-place checks

Three checks drive the written libraries' cells the way a path does. Their decks, `decks/pin_in_place.sp` and `decks/arc_in_place.sp`, are written apart from the characterisation's own decks, so that a fault in an arc or pin-capacitance deck cannot hide in both. Each starts from an ideal 40 ps ramp and two shaping `sg13g2_inv_1` stages, and the reference driver is a third `sg13g2_inv_1`. The checks read `build/lib-full/<corner>/rovit_<corner>.lib` of every `[[corner]]` in the study, which holds every cell and arc whatever the study leaves out, and each report names the library files it read. A missing library, cell, pin, attribute or timing group fails them, as does a missing or garbled input file, a failed ngspice run or measure, and an OpenSTA error or warning. All ngspice runs go through the job pool and its cache.

The pin check drives every input pin of every characterised cell in every side state of the pin, 27 side states of 18 pins in both studies. The arc check drives one pin of each cell: the chain pin where the cell has one, because the sweep and the chain timing check run through that pin, and otherwise the first input of the netlist (A of `sg13g2_inv_1` and `sg13g2_nand2_1`). Most of these pins have exactly one side state; A0 of `sg13g2_mux2_1` has two (A1 low or high, S low) and A of `sg13g2_xor2_1` two of opposite sense (B low or high), and the arc check takes the first, which is the chain's own (A1=0 S=0, and B=0).

| check | compared | bound | study key |
|---|---|---|---|
| pin capacitance in place, delay | driver delay into the real pin against the same driver into the written `rise_capacitance` (rising pin edge) or `fall_capacitance` (falling pin edge) | 3% | `pin_place_pct` |
| pin capacitance in place, slew | 20-80% time of the pin's edge in the same two runs | 5% or 2 ps, whichever is larger | `arc_pct`, `arc_ps` |
| arcs in place | delay and output transition of the in-place run against OpenSTA at the measured pin slew | 5% or 2 ps, whichever is larger | `arc_pct`, `arc_ps` |
| `max_capacitance` | slowest output transition at `max_capacitance` and the slowest slew against `max_transition` (at most `max_transition` where `max_capacitance` is the top of the load index) | 2% | `max_cap_pct` |

### Pin capacitance in place

Run a drives the real pin, with the side inputs tied to one side state of the pin and the output loaded by the capacitor of the fit's second run. Run b drives a capacitor of the written value itself, never the fit's interpolation, so that an interpolation or bookkeeping error in the fit shows here. Both runs carry the chain's wire (`0_1k` at fanout four, 3.05 fF) beside the pin, as the fit does and as a net of a path always has. The wire takes about a third off the check's reach on a capacitance error: for inv_1 A rising at `tt_1p20V_25C` a 1% error moves the driver delay by 0.22% with the wire and by 0.32% without it (the delay error over the distance to the delay-matched value in `pin_fit.csv` of the CI characterisation of this program and of 6563f1c). The written capacitance sets the transition that OpenSTA gives the driver as well as its delay, so both are measured. The driver delay is taken from 50% of the driver's input to 50% of the pin, and the pin slew between the 20% and 80% points of the pin's own edge, at the thresholds of the library's header. For both edges of every pin in every side state at every corner point, run b's delay must lie within 3% of run a's and its slew within 5% or 2 ps of run a's, whichever is larger. A pin edge passes only where both do in every side state. The value and output load of each pin edge come from `build/lib/<corner>/pin_capacitance.csv`, which the characterisation writes beside each library.

| column | content |
|---|---|
| `cell`, `pin` | the input pin |
| `edge` | `rise` or `fall`, the input edge of the value |
| `state` | the side-state label whose ratio binds the fit at the written value, such as `B_1_C_1`, or `all` where the pin has no side input |
| `side` | the same state as a space-separated list, such as `B=1 C=1`, empty where there is none |
| `capacitance_pf` | the written value, the fit's minimax over the side states |
| `output_load_pf` | the fanout-of-four load of the fit's second run |

The check fails where a row is missing or where its value differs in the six significant digits the library is written with from the value in `build/lib-full/`, or from the value in `build/lib/` where the cell is written there. `rovit check-pin-in-place` exits with 1 on any miss of delay or slew of a written cell, on any stale exclusion (below), on any pin edge that cannot be judged and on a miss of the bench below. It reads the study's `[[exclude]]` entries and not `signoff/pending`. In every run the lumped deck is also held within 0.5% of the hand-written `tests/cases/pin_in_place/lumped_tt_1p20V_25C.sp` (3 fF and the wire at tt, 1.20 V, 25 C, `[checks.pin_place_bench]`) in both delays and both slews, and a unit test shows that 6 fF moves each of them by more than 10%.

A cell that the study leaves out whole at a corner point (an `[[exclude]]` entry with its cell and that corner, or with no corner) is judged there like any other, with the same runs and bounds. Its library in `build/lib/` must not hold it. A miss of one of its pin edges is reported as a listed miss with its error and does not fail the check. Where all of its pin edges pass in every side state, the exclusion is stale, and the check fails with the cell and corner point named, because its `[[exclude]]` entry and its row on `signoff/pending` must go. A pin or timing group left out on its own does not change the judgement. Note that a cell left out whole for another check's miss, such as a chain timing miss, is called stale here as well once its pin passes.

`build/checks/pin_in_place.csv` holds one row per corner point, cell, pin edge and side state, and `pin_in_place.txt` names the libraries read and gives one line per pin edge and side state that names the state and the quantity that missed (`MISS`, or `listed miss` for a left-out cell), the stale exclusions, the bench comparisons and the pin edge of a written cell nearest its bound.

| column | content |
|---|---|
| `delay_real_ps`, `delay_lumped_ps`, `delay_error_pct` | driver delay into the real pin and into the written capacitance, and the error of the second against the first |
| `delay_bound_pct`, `delay_pass` | the delay bound and its verdict (`yes` or `no`) |
| `slew_real_ps`, `slew_lumped_ps`, `slew_error_pct`, `slew_error_ps` | 20-80% time of the pin's edge in both runs, and the error in percent and in ps |
| `slew_bound_pct`, `slew_bound_ps`, `slew_pass` | the slew bound and its verdict |
| `pass` | `yes` where delay and slew both pass |
| `left_out` | `yes` where the study leaves the whole cell out of the library of this corner point |

On the CI libraries of this program (`rovit characterize` and `rovit check-pin-in-place` on `study/ci.toml`) the check judged 324 pin edges in side states, 54 at each corner point. The 242 of written cells all met both bounds: the nearest was mux2 S rising with A0=0 A1=1 at `ss_1p08V_125C`, delay +2.78% and slew -4.95% (-3.17 ps, inside the 5% of its 64.0 ps edge). Of the 82 of left-out cells, 22 miss, each a listed miss, and they leave out 11 cell and corner pairs:

| cell | pin edge and side state that misses | corner points where it is left out | worst direct run at the fitted value |
|---|---|---|---|
| `sg13g2_xor2_1` | B rising: A=0 reads the slew fast and A=1 the delay slow at any one value | `tt_1p20V_25C`, `ss_1p08V_125C`, `ff_1p32V_m40C`, `ff_1p32V_125C`, `ss_1p08V_25C` | A=1: delay +6.17%, slew +5.50% (+1.63 ps), with A=0 at -11.52% (-4.06 ps), `ff_1p32V_125C` |
| `sg13g2_mux2_1` | S rising (and falling at `ff_1p32V_125C`): A0=1 A1=0 reads the delay slow, A0=0 A1=1 the slew fast | `tt_1p20V_25C`, `ff_1p32V_m40C`, `ff_1p32V_125C` | A0=0 A1=1: delay +3.96%, slew -8.47% (-2.88 ps), `ff_1p32V_125C` |
| `sg13g2_buf_8` | A rising, and falling at `ff_1p32V_125C` | `tt_1p20V_25C`, `ff_1p32V_m40C`, `ff_1p32V_125C` | delay +5.58%, slew -9.24% (-4.11 ps), `ff_1p32V_125C` |

xor2 B and mux2 S miss because their side states ask for different capacitances (at `tt_1p20V_25C` xor2 B rising reads the delay +5.47% with A=1 and the slew -9.02% with A=0 at the written 5.1078 fF), and NLDM gives a pin edge one value for all of them (design review N23). xor2 at `ss_1p08V_m40C` and mux2 at `ss_1p08V_125C` pass with the path fit and are written. Every left-out pair stands on `signoff/pending` with the errors above, and `build/lib-full/` keeps the cells.

### Arcs in place

At every corner point, each characterised cell is checked on the arc of its in-place pin and first side state, for both input edges, at the slowest and the middle value of `index_1` of that timing group's delay table (the lower middle of an even count). The output carries the middle load of `index_2`. A capacitor beside the pin sets the slew of the edge at the pin. It is found by a secant search (`nextSecantGuess`) that starts from two loads around an estimate of the driver, stops within 2% of the slew (`place_search_pct`) and gives up after 6 rounds (`place_search_rounds`), and every open search of a round runs in one pool batch. A search that does not converge fails the check.

ngspice gives the pin's 20-80% slew, the delay between the 50% points and the output's 20-80% transition. OpenSTA then times the same timing group of the library in `build/lib-full/` through `sta/unseen.tcl`, with the measured pin slew and the same load. The figures are in `build/checks/arcs_in_place.csv`, one row per arc, edge and slew, and every miss is printed with its corner point, cell, pin, state, edges, slew and errors.

Both in-place decks, this one and the pin check's, run with the paced step of the arc decks (design review N19): the pin deck's maximum step is sixteen times 0.2 ps, and this one's sixteen times a hundredth of the slew or a fiftieth of the output's estimated time constant, whichever is less, clamped to 0.1 to 10 ps. Against half and a quarter of those fixed steps the committed pin and arc decks in `tests/cases/step_bench/` agree within 0.131% and 0.044% on every delay and slew (`StepBench.PinInPlacePacedMatchesFine`, `StepBench.ArcInPlacePacedMatchesFine`).

### max_capacitance

One cell (`max_cap_cell`, `sg13g2_nand3_1`) at one corner point (`max_cap_corner`, `ss_1p08V_m40C`) is simulated at the `max_capacitance` of its output pin and at the greatest `index_1` value of its tables, for every pin and side state and both input edges. The runs use the characterisation's own arc decks through `Characterizer::simulate`. The greatest output transition over all of them, of either edge, must equal `max_transition` within 2%. Where the written `max_capacitance` is the top of the load index, because no transition table reaches `max_transition` (`sg13g2_mux2_1` at 0.3 pF and `sg13g2_buf_8` at 2.4 pF), that transition must instead stay below `max_transition`, at most 2% above it. The figures are in `build/checks/max_capacitance.csv`.

### Figures on the ramp-built libraries

`reports/in_place_ramp_libraries.md` records the three checks on the six CI libraries that the characterisation wrote at 55d36b2, before the driver waveforms, with hand-derived pin capacitance files. There the written pin capacitance made the driver 8.3 to 14.7% slower than the real pin at all 48 pin edges, 49 of the 96 in-place arcs missed (worst `sg13g2_inv_1` A at `ss_1p08V_m40C`, middle slew, transition -22.5%), and `sg13g2_nand3_1` reached a 3.726 ns fall transition at a `max_capacitance` of 0.3 pF against a `max_transition` of 2.507 ns (+48.6%).

## Records

### The CI run and its own checks

`.ci/run` on a clean clone at commit 5e3e736 on 2026-12-22, with the path-matched pin capacitance, an empty `HOME` and pinned to two cores (`taskset -c 0,1`) of this session's machine, took 33 min 38 s (2018 s) and 64.0 CPU minutes (3680 s user and 162 s system, the whole run), with a niced two-job compile of the tests running beside it for about two minutes. It ended with exit 0 and `SIGNOFF OPEN`: every own check passed, and signoff's checks passed or stood open on the 11 cell and corner pairs left out (`liberty`, 135 of 146 items), each a row of `signoff/pending`. This machine is about twice as fast as the one of the earlier runs: the sweep, whose decks are the same, took 637 s of user CPU against 1512 s at c6fe960. On that machine the run at c6fe960 took 65 min 38 s (3939 s) and 122.6 CPU minutes, at d2c92d0 68 min 33 s and 128.9, and at 5a8b7f5 74 min 46 s and 140.4. Against c6fe960 the chain check now runs two dummy loads and eight cells and the fit its copies, and the characterisation took 0.55 and the chain check 0.80 of their former CPU, against the sweep's 0.42. Because the 60 minutes of the specification were missed on the slower machine and the runs were not repeated there, `signoff/pending` keeps `rovit-spec:ci:two_core_time` open with both figures.

Each step prints its wall time and the CPU time of everything it ran (`ci step` lines); the pool adds the ngspice CPU time of each batch.

| step | wall at 5a8b7f5 | CPU at 5a8b7f5 | wall at d2c92d0 | CPU at d2c92d0 | wall at c6fe960 | CPU at c6fe960 | wall at 5e3e736 | CPU at 5e3e736 | what runs, at 5e3e736 |
|---|---|---|---|---|---|---|---|---|---|
| tests | 304 s | 572 s | 261 s | 477 s | 260 s | 493 s | 127 s | 239 s | building the program and the test program at -O0 without ccache, 773 tests with the ngspice benches of N17, N19 and N20 and the linear capacitor of the fit |
| sweep | 922 s | 1797 s | 1076 s | 2090 s | 769 s | 1512 s | 325 s | 642 s | 12 curve decks (nand3 and xor2, tt, ss and ff, 1.08 and 1.20 V, 19 temperatures in one start each), the half-step runs, the inversion voltage of nand3 at seven supplies and the spline's direct runs; ngspice took 630 s of CPU, against 1498 s at c6fe960 and 2065 s at d2c92d0 for the same decks, and the sweep's six CSV files are byte-identical to those of the clean-clone run at 91ef6bf |
| check-sweep, check-inversion, plots | 31 s | 53 s | 25 s | 42 s | 30 s | 51 s | 15 s | 26 s |  |
| characterize | 1741 s | 3336 s | 1524 s | 2973 s | 1695 s | 3311 s | 923 s | 1808 s | 286 arc decks per corner point, the driver waveforms and their point-density check, leakage, and the pin fit with its cell copies behind the ladder |
| check-unseen | 263 s | 513 s | 163 s | 309 s | 145 s | 279 s | 88 s | 169 s | 208 direct arc decks per library |
| check-pin-in-place | 67 s | 122 s | 47 s | 83 s | 115 s | 200 s | 54 s | 96 s | 379 in-place decks, every pin in every side state with the wire beside the pin, and the fit bench |
| check-arcs-in-place | 156 s | 305 s | 102 s | 199 s | 101 s | 199 s | 49 s | 97 s | two rounds of the slew search |
| check-chain | 442 s | 752 s | 393 s | 664 s | 327 s | 469 s | 207 s | 376 s | loaded chain decks of the eight cells at each process and supply under two dummy loads (37 chains on the six libraries) |
| check-map, check-maxcap, check-leakage, check-map-mux-xor, library-report | 9 s | 8 s | 8 s | 7 s | 7 s | 8 s | 4 s | 4 s |  |
| signoff | 551 s | 963 s | 515 s | 891 s | 488 s | 835 s | 226 s | 384 s | its three sweep faults, `arcs` (1714 items, capacitance compared), `logic` |

The machine's speed moved during these runs by as much as the cuts saved on some steps. The sweep's chain decks, which the cuts leave at the same figures and, on a paired bench of an xor2 chain deck, at 0.95 of their former CPU, took 17% more CPU than at 5a8b7f5, while the chain check step, whose decks changed in the same way, took 12% less. The steps that the cuts reach took 11% (characterisation) to 40% (unseen points) less CPU, and the whole run took 128.9 CPU minutes against 140.4.

Three cuts made each simulation cheaper, and each was measured on its benches and on the figures before it was taken (design review N20 to N22):

- The decks include their model section (`mos_tt.lib` and so on, written into each run folder) instead of `.lib cornerMOSlv.lib mos_tt`, for which ngspice reads the files of every section of the library. The measures agree to every printed digit, and every sweep, inversion voltage, spline error and resolution figure of the CI run came out identical to the run before the change.
- The paced decks carry their tight truncation tolerance in `trtol=0.01` rather than in `reltol=1e-6`, so Newton's iterations stop at `reltol=1e-4`. On 24 arc decks this took 9.9% of the iterations off, and no measure moved by more than 0.207%.
- The driver waveform decks run paced, with their maximum step at a fortieth of the slew, at most sixteen times the fixed 2 ps step. In the profiling runs below the 87 waveform decks of a CI run took 106 s of CPU against 352 s.

`python3 scripts/liberty_moves.py` holds each regenerated Liberty sample against the one before. In the timing tables the median entry moved by 0.0046% at `tt_1p20V_25C` and 0.0033% at `ss_1p08V_m40C`, and the largest by -0.32% (mux2 A0 `!A1&!S` `rise_transition` at 0.6408 ns and 2.5 fF) and +0.38% (a21oi B1 `!A1&!A2` `rise_transition` at 0.174 ns and 1 fF). In the driver waveforms the median entry moved by 0.013% and 0.008%, but the entry at the 0.5% share, a time of 0.3 to 1 ps from the start of the edge, moved by up to -3.30% (`driver_fall` at 0.0966 ns, `tt_1p20V_25C`), which is 0.035% of the edge. That is past the 0.5% that the CI budget issue allows a cut. The move is toward the truth: against a run of the same deck at an eighth of the fixed step, the fixed step had put the first shares of that edge up to 4.9% off and the shares at 10% of the swing 0.7% off, and the paced deck puts them within 1.4% and 0.2%. The cut is taken because it corrects the old edges, and design review N22 records this exception to the 0.5%.

The figures per deck kind come from two profiling runs of `.ci/run` on eight cores of this machine, with other runs on it part of the time, through `scripts/profile/ngspice` (a stand-in on `PATH` that logs each ngspice run's CPU time) and `scripts/profile/deck_kinds.py`: at 3c52398, before the cuts, and at 2f6b733, with them. Decks that the cuts left alone (the chain decks, signoff's own) ran 7 to 10% slower in the second run, so the machine was slower then.

| deck kind | decks | CPU at 3c52398 | per deck | CPU at 2f6b733 | per deck |
|---|---|---|---|---|---|
| arc (characterisation, unseen points, point-density check) | 3003 | 3367 s | 1.12 s | 2661 s | 0.89 s |
| chain (sweep, inversion voltage, chain check) | 128 | 1993 s | 15.57 s | 2137 s | 16.70 s |
| chain in signoff's fault copies | 15 | 366 s | 24.40 s | 443 s | 29.53 s |
| driver waveform | 87 | 352 s | 4.05 s | 106 s | 1.22 s |
| signoff's own checks | 146 | 289 s | 1.98 s | 317 s | 2.17 s |
| arc in place | 369 | 259 s | 0.70 s | 186 s | 0.50 s |
| pin capacitance | 324 | 196 s | 0.60 s | 126 s | 0.39 s |
| unit tests and hand-written benches | 54 and 56 | 116 s | 2.15 s | 131 s | 2.34 s |
| pin in place | 158 | 98 s | 0.62 s | 69 s | 0.44 s |
| leakage | 49 | 20 s | 0.41 s | 11 s | 0.22 s |
| logic | 32 | 14 s | 0.44 s | 8 s | 0.25 s |
| all | 4365 and 4367 | 7070 s | 1.62 s | 6195 s | 1.42 s |

An ngspice start costs little by itself, and `scripts/start_bench.py` splits the rest (a mux2 and an operating point, least of seven runs, on an idle machine): 0.17 to 0.27 s with the kit's `.lib` line, 0.07 to 0.12 s with the section file, and 0.28 to 0.32 s for each of ten circuits sourced into one interactive ngspice. Run one after the other twenty times, the section file took 0.116 s against the `.lib` line's 0.279 s (medians). What is left of an arc deck's 0.8 to 0.9 s is the analysis: the devices' evaluation takes 84 to 89% of ngspice's transient time (its `rusage` figures on the mux2 step bench deck and on xor2 and mux2 chain decks), so fewer iterations or fewer timepoints are the only further saving.

Cuts measured and not taken:

- One ngspice per worker through libngspice. Each circuit that a shared ngspice loads is read again with its `.lib` line, as the ten circuits of the start bench show, so it would save only the process start, about 0.01 s a deck. It was not built, and with it neither the shared runner's unit tests.
- Looser paced tolerances: `reltol=1e-3 trtol=1e-3 abstol=1e-9` took 16.2% of the arc decks' iterations off, but the mux2 step bench read 0.313% against the 0.32% that the paced decks held before; `reltol=3e-4 trtol=3.3e-3 abstol=3e-10` took 12.6% off and moved a measure by 0.445%. Gear integration took 39% more iterations on the mux2 bench deck.
- Paced chain decks: `reltol=1e-5` with sixteen times the step took 35% fewer iterations on a nand3 chain deck, but its delays moved by 0.13% against a run at an eighth of the step, where the fixed step is within 0.027%, so every sweep figure would have moved by about the sweep's resolution floor (0.1%).
- A shorter stop for the chain decks: the second edge reaches stage 7 up to 0.64 of its window after the second launch (nand3 at ss, 1.20 V, 125 C), so a stop at 0.75 of the window would have saved 12% of the simulated time at a margin of 17%, and a deck that runs out of its window runs again at twice the window.
- Fault commands on a smaller part of the sample: `rovit check-sweep` judges the corner order over all three processes and refuses a sweep that lacks one, so the faults keep the sweep of nand3 at 1.20 V (up to six decks each).
- Compilation: 302 s of CPU for the program and the tests at -O0 without ccache, spread over about 90 files with none above 13 s, so no one file is worth a change.

The own checks of the clean-clone run of `.ci/run` at 91ef6bf (eight cores, not timed), from `python3 scripts/library_report.py build/checks study/ci.toml`. The chain errors are OpenSTA against the direct runs under both dummy loads, the arc errors OpenSTA against the in-place run, and the pin errors those of the written capacitance against the real pin, on delay or slew, whichever lies nearer its bound. The pin check judges every pin in every side state, so the last column counts pin edges in side states, 54 per library; those of cells left out of a library are counted apart and set neither column.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | -1.69% (-2.56 ps), `sg13g2_nand3_1/C/default` cell_rise | -6.72% (inv, rise launch, inverter dummies) | -3.0%, -6.7 to +0.0% | -1.80% (-9.77 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p08V_125C` | +2.37% (+12.70 ps), `sg13g2_xor2_1/B/default` cell_rise | -6.50% (inv, rise launch, inverter dummies) | -2.7%, -6.5 to +0.6% | -1.41% (-5.79 ps), a21oi A1, input fall, middle slew, delay | -4.95% (mux2 S, rise, slew) | 0 of 54, 8 left out |
| `ff_1p32V_m40C` | -2.36% (-2.28 ps), `sg13g2_mux2_1/S/default` cell_rise | -6.79% (inv, rise launch, inverter dummies) | -3.2%, -6.8 to +0.1% | -1.81% (-6.90 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 A, fall, delay) | 0 of 54, 22 left out |
| `ss_1p08V_m40C` | +1.80% (+0.66 ps), `sg13g2_buf_8/A/default` rise_transition | -7.51% (inv, rise launch, inverter dummies) | -2.8%, -7.5 to +1.1% | -2.54% (-25.72 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (xor2 B, rise, delay) | 0 of 54, 0 left out |
| `ff_1p32V_125C` | -2.19% (-1.51 ps), `sg13g2_mux2_1/A1/A0&S` cell_rise | -6.38% (nand3, fall launch, inverter dummies) | -3.3%, -6.4 to -0.2% | -0.84% (-1.28 ps), buf_8 A, input rise, middle slew, delay | +2.71% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `ss_1p08V_25C` | +1.87% (+0.79 ps), `sg13g2_o21ai_1/B1/A1&!A2` rise_transition | -7.21% (inv, rise launch, inverter dummies) | -2.9%, -7.2 to +0.9% | -2.49% (-22.76 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (a21oi B1, rise, delay) | 0 of 54, 8 left out |

The least margin to the pin and chain bounds was 0.05 points (pin slew of mux2 S rising at `ss_1p08V_125C`, -4.95% against 5%). The unseen-point check judged 258 timing groups at four points each (43 per library, the left-out cells included) and none missed; the chain check 37 written cell chains and 148 launch edges under two dummy loads, none beyond 10%; the arcs in place 192 arcs, none beyond 5% or 2 ps. The pin check judged 324 pin edges in side states: none of a written cell missed, and 22 of the 82 of left-out cells are the listed misses behind the 11 left-out pairs on `signoff/pending`; the fit bench read the written 2.9199 fF within 0.05% of its own search. `max_capacitance` of nand3 at `ss_1p08V_m40C` is 0.180301 pF, where the direct run reaches 2.50707 ns against the `max_transition` of 2.5074 ns (-0.01%). The leakage bench read +0.004% against the written `leakage_power` of nand2 A=1 B=1. Yosys mapped `map_mux_xor.v` onto every library: one mux2 and two xor2 at `ss_1p08V_m40C`, the one library that holds both, and inverters and NANDs at the other five. signoff's `arcs` check passed all 1714 items, `logic` 37, `reference` 3, and the three planted faults were caught; `liberty` stands open on the 11 left-out pairs (135 of 146 items).

| what | covered |
|---|---|
| sweep | chains of `sg13g2_nand3_1` and `sg13g2_xor2_1` at tt, ss and ff, 1.08 and 1.20 V and 18 temperatures, both launch edges (24 curves, 432 points) in CI; all six study cells at seven supplies (252 curves) in the default study |
| cells | `sg13g2_nand3_1`, `sg13g2_a21oi_1`, `sg13g2_o21ai_1`, `sg13g2_mux2_1`, `sg13g2_xor2_1`, `sg13g2_buf_8` (study), `sg13g2_inv_1`, `sg13g2_nand2_1` (mapping); `sg13g2_xor2_1` is left out of 5 of the 6 CI libraries, `sg13g2_mux2_1` of 3 and `sg13g2_buf_8` of 3, and in the default study xor2 of 29, mux2 of 25 and buf_8 of 25, each listed on `signoff/pending` with the errors of its pin check |
| timing groups | 43 per library with all eight cells: 18 pins without `when`, of which 3 are `non_unate` (`sg13g2_xor2_1` A and B, `sg13g2_mux2_1` S), and 25 side states with `when` and `sdf_cond`, each unate; all combinational |
| tables | `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` on each cell's refined grid (slews by loads: 8x11 for `sg13g2_mux2_1` to 13x11 for `sg13g2_buf_8`, whose loads reach 2.4 pF); pin `capacitance`, `rise_capacitance`, `fall_capacitance` fitted in place to the path delay within the driver's delay and pin slew bounds; `max_capacitance` from the transition tables and `max_transition` on outputs; two `normalized_driver_waveform` groups per library (7 slews, 118 shares), named by every input pin; `cell_leakage_power` and one `leakage_power` per input state (44 states over the eight cells) |
| corner points | the six of `signoff/rovit.limits.toml` in CI; 30 in the default study |
| format | NLDM Liberty with driver waveforms, read by OpenSTA and Yosys; structural Verilog and `set_load` lines of the chain for OpenSTA; sweep, curve, inversion voltage, spline error, chain timing and in-place CSV; PNG plots |
| own checks on the libraries | unseen points, mapping, chain timing, arcs in place, pin capacitance in place, `max_capacitance`, leakage of one state |

### The four cells added in Release 2

`reports/new_cells.md` is the first run of `sg13g2_o21ai_1`, `sg13g2_mux2_1`, `sg13g2_xor2_1` and `sg13g2_buf_8` through refinement, characterisation and every own check, on a cut-down copy of `study/ci.toml` at two corner points, with the program of its day (PWL inputs in the arc decks). It found the pin slew misses of buf_8 and xor2 (design review N16) and the chain arc selection of xor2 (N14). Both committed studies now characterise all eight cells; the figures of the CI libraries are under "Libraries" and those of the default study in `reports/default_study.md`.

### Sweep of the CI sample

| cell | process | supply | rise launch | worse end | fall launch | worse end |
|---|---|---|---|---|---|---|
| `sg13g2_nand3_1` | tt | 1.08 V | minimum at 43 C | -40 C (+1.18%) | falls to 125 C | -40 C (+2.70%) |
| `sg13g2_nand3_1` | tt | 1.20 V | no inversion | 125 C (-5.33%) | no inversion | 125 C (-3.93%) |
| `sg13g2_nand3_1` | ss | 1.08 V | minimum at 49 C | -40 C (+1.20%) | falls to 125 C | -40 C (+2.18%) |
| `sg13g2_nand3_1` | ss | 1.20 V | no inversion | 125 C (-5.94%) | no inversion | 125 C (-5.02%) |
| `sg13g2_nand3_1` | ff | 1.08 V | minimum at 13 C | 125 C (-1.48%) | minimum at 36 C | -40 C (+0.87%) |
| `sg13g2_nand3_1` | ff | 1.20 V | no inversion | 125 C (-7.05%) | no inversion | 125 C (-4.87%) |
| `sg13g2_xor2_1` | tt | 1.08 V | falls to 125 C | -40 C (+5.27%) | falls to 125 C | -40 C (+1.26%) |
| `sg13g2_xor2_1` | tt | 1.20 V | no inversion | 125 C (-0.61%) | no inversion | 125 C (-4.63%) |
| `sg13g2_xor2_1` | ss | 1.08 V | falls to 125 C | -40 C (+4.92%) | falls to 125 C | -40 C (+0.58%) |
| `sg13g2_xor2_1` | ss | 1.20 V | no inversion | 125 C (-1.65%) | no inversion | 125 C (-5.84%) |
| `sg13g2_xor2_1` | ff | 1.08 V | falls to 125 C | -40 C (+4.43%) | minimum at 17 C | tie (+0.01%) |
| `sg13g2_xor2_1` | ff | 1.20 V | no inversion | 125 C (-0.92%) | no inversion | 125 C (-5.23%) |

The resolution was 0.100% for nand3 at every process and 0.100 to 0.134% for xor2. The consistency check passed with its worst point 0.04% off the quadratic through its neighbours (bound 0.3%), 288 corner pairs in order, and both benches within 0.06% (bound 0.5%). Under the planted faults, `minus40_as_plus40` moved the -40 C points 1.15 to 2.24% off the quadratic, `kelvin` put the bench rows 7.2 to 17.1% off, and `ss_ff_swapped` broke all 72 corner pairs by about 17%.

In the same run, the inversion voltage of nand3 was 1.0984 V (rising launch) and 1.1229 V (falling launch) at tt, 1.0966 and 1.1107 V at ss, and 1.0545 and 1.0953 V at ff, each within 0.9 to 2.4 mV. The direct check at these six voltages found |d(-40 C) - d(125 C)| of at most 0.003 ps against bounds of about 1 ps, and the spline of the 24 curves missed the direct runs at -35, 5, 45, 85 and 122.5 C by at most 0.010%.

### Inversion in the default study

`reports/inversion.md` answers the study's question for SG13G2 from one run of `bash scripts/study.sh` at d1ad1dd, and names that run. Its main figures:

- Each of the six cells, at tt, ss and ff and for both launch edges, has exactly one inversion voltage between 0.90 and 1.65 V. Below it -40 C is the worse end, above it 125 C.
- The inversion voltages lie between 0.977 V (o21ai, falling launch, ff) and 1.185 V (xor2, rising launch, tt), most of them between 1.08 and 1.20 V, with uncertainties of 0.8 to 3.7 mV.
- At 1.08 V both ends need timing: o21ai is worse at 125 C at every process, and at ff the twelve curves split five to five with two ties. At 0.90 V every curve is worse at -40 C, and from 1.20 V up every curve is worse at 125 C.
- The temperature spline agreed with 1260 direct runs between the sweep temperatures within 0.041% (median 0.0018%), inside every curve's resolution.

The earlier report of the sweep alone, `reports/sweep_default.md`, holds the table of all 252 curves from a run at 8ebbcff.

### Libraries

The figures below come from the timed CI run at 5e3e736 above: `rovit characterize study/ci.toml`, `rovit check-unseen study/ci.toml` and `signoff run signoff/rovit.toml`, with the path-matched pin capacitance. A library holds the cells that `study/ci.toml` writes there (`python3 scripts/written_cells.py study/ci.toml`: five to eight of the eight, xor2 at `ss_1p08V_m40C` only, mux2 at the three ss 1.08 V points, buf_8 at the three ss 1.08 V points).

| corner point | kit median error (signoff) | worst unseen-point error (seed 1) |
|---|---|---|
| `tt_1p20V_25C` | 1.23% (13512 entries; o21ai furthest, 2.32%) | -1.69% (-2.56 ps), nand3 C without `when`, `cell_rise` |
| `ss_1p08V_125C` | 1.48% (17208 entries; buf_8 furthest, 6.11%) | +2.36% (+12.70 ps), xor2 B without `when`, `cell_rise` (judged in `lib-full`) |
| `ff_1p32V_m40C` | 1.51% (13512 entries; o21ai furthest, 2.27%) | -2.36% (-2.28 ps), mux2 S without `when`, `cell_rise` (judged in `lib-full`) |
| `ss_1p08V_m40C` | not shipped by the kit | +1.81% (+0.66 ps), buf_8 A, `rise_transition` |
| `ff_1p32V_125C` | not shipped by the kit | -2.19% (-1.51 ps), mux2 A1 with A0 and S, `cell_rise` (judged in `lib-full`) |
| `ss_1p08V_25C` | not shipped by the kit | +1.87% (+0.79 ps), o21ai B1 with A1 and not A2, `rise_transition` |

At 5a8b7f5, with the charge window and eight cells left out, the kit medians were 1.42%, 1.35% and 1.51%; they move with the cells that a library holds, because the median runs over the entries of the written cells only. The kit median is signoff's `reference` figure against the shipped tables (bound 25% for plain netlists), over the cells that each library holds; with straight-ramp inputs and four cells it was 3.6 to 4.7% at d1ad1dd, and 1.08 to 1.30% with driver waveforms at f86e33b. The unseen-point bound is 5% or 2 ps, whichever is larger. OpenSTA read every library without a warning in the unseen-point and chain checks, and Yosys mapped `tests/cases/map_small.v` and `tests/cases/map_mux_xor.v` onto all six with that script.

The default study's 30 libraries are recorded in `reports/default_study.md`, which names its run with the program of 91ef6bf, the first with the path-matched pin capacitance. There every own check met its bound on all 30 libraries with all eight cells judged in `lib-full`: 1290 timing groups at unseen points, chain timing on 644 launch edges of 161 written cell chains under both dummy loads from -7.94% to +1.09%, 960 arcs in place within -2.61% on delay, and the pin check on the 1038 pin edges in side states of written cells within +2.88% on delay and 5% or 2 ps on slew. 79 cell and corner pairs are left out of its libraries: xor2 at 29 for pin B and mux2 at 25 for pin S, whose side states ask for different capacitances (design review N23), and buf_8 at 25. mux2 and buf_8 are written at the five ss 1.08 V points, xor2 at `ss_1p08V_m40C` only. Each pair is named on `signoff/pending` with its errors.
