# Libraries of the default study

Commands `rovit characterize study/default.toml`, then `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap`, `check-chain`, `check-leakage` and `check-map --design tests/cases/map_mux_xor.v` on `study/default.toml`, run with the program of commit 91ef6bf on 2026-12-22, the first with the path-matched pin capacitance (design review Q7), in a worktree of that commit with an empty cache. The characterisation used the committed grids of `study/grids/default.toml` without refining. It ran twice. The first run held the 81 `[[exclude]]` entries made with the delay and slew fit of 86b6f4a; its pin check failed on 1 pin edge of a written cell (buf_8 A rising at `tt_1p20V_m40C`, delay +3.07% and slew -5.06%) and 3 stale exclusions, and its `build/checks/pin_in_place.csv` gave the 79 entries that `study/default.toml` now holds. The second run holds them and read every deck from the first run's cache; the pin, chain and mapping figures below are from it, and the unseen-point, arcs-in-place, `max_capacitance`, leakage and waveform figures from the first, whose `lib-full` libraries the exclusions do not change. The table of libraries was written by `python3 scripts/library_report.py build/checks study/default.toml` and the table of cells by `python3 scripts/written_cells.py study/default.toml`, both from the files named. The sweep was not part of this run.

The default study writes 30 libraries: the cells below at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Each library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every pin capacitance is fitted in place to the path delay from the driver's input to the cell's output, within a share of the pin check's bounds over the pin's side states. `build/lib-full/` holds every cell at every point, and the own checks judge that file; `build/lib/` leaves out the 79 cell and corner pairs below.

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 1290 timing groups (43 per library, left-out cells included) met it; the largest error in per cent, -14.33% = -1.74 ps (`sg13g2_o21ai_1` A2 with B1 and not A1, `cell_fall`, `ff_1p65V_85C`), lies inside the 2 ps floor |
| Yosys maps `tests/cases/map_small.v` and `tests/cases/map_mux_xor.v` | pass or fail | all 60 passed; ABC placed one mux2 and two xor2 for the mux of XORs at `ss_1p08V_m40C`, the one library that holds both, and inverters and NANDs at the other 29 |
| chain timing, the chains of the written cells, per launch edge, with fanout dummies and with inverter dummies | 10% | all 644 launch edges of 161 cell chains met it; worst -7.94% (inv_1, `ff_1p65V_m40C`, rising launch, inverter dummies); fanout dummies -4.58 to +1.09% (mean -1.84%), inverter dummies -7.94 to +0.90% (mean -4.82%) |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 960 arcs met it; worst delay -2.61% (mux2 A0, input fall, slowest slew, `ss_1p08V_0C`) |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 0.180301 pF, where the slowest output transition reaches 2.50707 ns against the 2.5074 ns of `max_transition` (-0.01%) |
| pin capacitance in place, driver delay and pin slew, every pin in every side state, the wire beside the pin | 3%; 5% or 2 ps | 1038 pin edges in side states of written cells all met both; nearest the bound mux2 S rising with A0=0 A1=1 at `ss_1p08V_125C`, delay +2.78% and slew -4.95% (-3.17 ps of a 64.0 ps edge); the largest slew error in per cent, -6.48% = -1.25 ps (o21ai A2 rising with A1=0 B1=1, `ff_1p65V_0C`), lies inside the 2 ps floor. Of the 582 of left-out cells, 142 miss and are listed |
| fit bench, inv_1 A falling at `tt_1p20V_25C`, path-matched | 1% | 2.9199 fF written against 2.9214 fF from the hand-written search (-0.051%) |
| leakage bench, nand2 A=1 B=1 at `tt_1p20V_25C` | 5% | +0.004% |
| driver waveform point density | 0.1% | largest change 0.051% (`ff_1p65V_0C`, 2.507 ns into 1 fF) |

The 79 left-out pairs are those where no one capacitance per pin edge gives the driver both its delay and the pin's 20-80% time in every side state (design review Q1 and N23), each decided on the pin check's direct run at the fitted value:

- `sg13g2_xor2_1` at 29 libraries, all but `ss_1p08V_m40C`, for pin B rising: with A=0 the pin's slew needs a larger value than A=1's delay allows (worst `tt_1p50V_125C`, A=1 delay +6.68% and slew +6.02%). Pin A passes everywhere.
- `sg13g2_mux2_1` at 25, all but the five ss 1.08 V points, for pin S rising (and falling at some ff and 125 C points): A0=1 A1=0 reads the delay slow and A0=0 A1=1 the slew fast (worst `tt_1p50V_125C`, A0=0 A1=1, delay +4.34% and slew -8.68%).
- `sg13g2_buf_8` at 25, all but the five ss 1.08 V points, for pin A rising (and falling at some points): no value gives both the driver's delay and the pin's slew (worst `tt_1p50V_85C`, delay +6.32% and slew -10.39% = -4.84 ps).

Against the delay and slew fit of 86b6f4a, xor2 is written at `ss_1p08V_m40C` and mux2 at `ss_1p08V_85C` and `ss_1p08V_125C`, and buf_8 is left out at `tt_1p20V_m40C`, where the larger value reads its driver delay +3.07%. Each left-out pair stands on `signoff/pending` as `rovit-spec:liberty:default:CELL/CORNER/present` with the errors of its worst pin edge and side state.

| corner point | cells written | left out |
|---|---|---|
| `tt_1p20V_m40C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p08V_m40C` | 8: nand3_1, a21oi_1, o21ai_1, mux2_1, xor2_1, buf_8, inv_1, nand2_1 | none |
| `ss_1p08V_0C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_25C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_85C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_125C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ff_1p32V_m40C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p32V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p32V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p32V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p32V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p50V_m40C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p50V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p50V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p50V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p50V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p35V_m40C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p35V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p35V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p35V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p35V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p65V_m40C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p65V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p65V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p65V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ff_1p65V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |

79 cell and corner pairs left out of 240

The three libraries at the kit's own corner points (`tt_1p20V_25C`, `ss_1p08V_125C`, `ff_1p32V_m40C`) are the same files as those that `rovit characterize study/ci.toml` wrote in the clean-clone CI run at 91ef6bf, apart from their `comment`, which names the study (compared with `diff`). signoff was not run on the default study.

The chains read from 7.94% fast to 1.09% slow, fastest with inverter dummies on the cells whose inputs drive a transistor stack directly (inv_1, nand2, nand3). OpenSTA gives the chain nets a 20-80% time that is 28.4% short to 2.1% long against the direct run (mean -13.8% over the 3220 nets of the written chains), because the written value gives the path its time and the driver its delay, not the pin's edge its slew (design review Q2, Q7). The pin column names the pin edge nearest its bound, whether on delay or on slew, among written cells, and the last column counts pin edges in side states, 54 per library.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.67% (-2.56 ps), `sg13g2_nand3_1/C/default` cell_rise | -6.88% (inv, rise launch, inverter dummies) | -3.0%, -6.9 to +0.1% | -2.58% (-14.28 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_0C` | +2.60% (+9.91 ps), `sg13g2_xor2_1/B/default` cell_rise | -6.80% (inv, rise launch, inverter dummies) | -3.0%, -6.8 to -0.0% | -2.15% (-11.73 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_25C` | -3.25% (-0.97 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -6.72% (inv, rise launch, inverter dummies) | -3.0%, -6.7 to +0.0% | -1.80% (-9.77 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_85C` | -1.67% (-2.08 ps), `sg13g2_buf_8/A/default` cell_rise | -6.47% (inv, rise launch, inverter dummies) | -3.0%, -6.5 to +0.1% | -1.25% (-3.39 ps), mux2 A0, input fall, middle slew, delay | +2.72% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_125C` | -2.51% (-0.80 ps), `sg13g2_a21oi_1/B1/!A1&!A2` cell_fall | -6.24% (inv, rise launch, inverter dummies) | -3.0%, -6.2 to +0.2% | -0.91% (-2.44 ps), mux2 A0, input fall, middle slew, delay | +2.72% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p08V_m40C` | +1.89% (+0.72 ps), `sg13g2_o21ai_1/B1/A1&!A2` rise_transition | -7.51% (inv, rise launch, inverter dummies) | -2.8%, -7.5 to +1.1% | -2.54% (-25.72 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (xor2 B, rise, delay) | 0 of 54, 0 left out |
| `ss_1p08V_0C` | -1.63% (-2.03 ps), `sg13g2_o21ai_1/B1/A1&A2` cell_rise | -7.34% (inv, rise launch, inverter dummies) | -3.0%, -7.3 to +0.9% | -2.61% (-24.91 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (a21oi B1, rise, delay) | 0 of 54, 8 left out |
| `ss_1p08V_25C` | -1.53% (-0.54 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -7.21% (inv, rise launch, inverter dummies) | -2.9%, -7.2 to +0.9% | -2.49% (-22.76 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (a21oi B1, rise, delay) | 0 of 54, 8 left out |
| `ss_1p08V_85C` | -1.36% (-3.74 ps), `sg13g2_inv_1/A/default` cell_rise | -6.81% (inv, rise launch, inverter dummies) | -2.8%, -6.8 to +0.8% | -1.94% (-15.79 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (a21oi A2, rise, delay) | 0 of 54, 8 left out |
| `ss_1p08V_125C` | +2.24% (+0.85 ps), `sg13g2_o21ai_1/B1/!A1&A2` rise_transition | -6.50% (inv, rise launch, inverter dummies) | -2.7%, -6.5 to +0.6% | -1.41% (-5.79 ps), a21oi A1, input fall, middle slew, delay | -4.95% (mux2 S, rise, slew) | 0 of 54, 8 left out |
| `ff_1p32V_m40C` | +2.60% (+1.41 ps), `sg13g2_xor2_1/B/default` rise_transition | -6.79% (inv, rise launch, inverter dummies) | -3.2%, -6.8 to +0.1% | -1.81% (-6.90 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 A, fall, delay) | 0 of 54, 22 left out |
| `ff_1p32V_0C` | -2.61% (-1.81 ps), `sg13g2_mux2_1/A1/default` cell_rise | -6.60% (inv, rise launch, inverter dummies) | -3.3%, -6.6 to -0.1% | -1.34% (-5.21 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `ff_1p32V_25C` | -2.84% (-0.96 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -6.44% (inv, rise launch, inverter dummies) | -3.3%, -6.4 to -0.2% | -1.15% (-2.22 ps), mux2 A0, input fall, middle slew, delay | +2.72% (o21ai A1, rise, delay) | 0 of 54, 22 left out |
| `ff_1p32V_85C` | -3.12% (-0.90 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -6.40% (nand3, fall launch, inverter dummies) | -3.3%, -6.4 to -0.2% | -0.88% (-1.34 ps), buf_8 A, input rise, middle slew, delay | +2.72% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `ff_1p32V_125C` | -2.33% (-1.83 ps), `sg13g2_mux2_1/A1/!A0&S` cell_rise | -6.38% (nand3, fall launch, inverter dummies) | -3.3%, -6.4 to -0.2% | -0.84% (-1.28 ps), buf_8 A, input rise, middle slew, delay | +2.71% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_m40C` | +2.68% (+5.36 ps), `sg13g2_xor2_1/B/default` cell_rise | -6.99% (inv, rise launch, inverter dummies) | -3.5%, -7.0 to -0.5% | -2.04% (-7.95 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_0C` | -2.23% (-2.13 ps), `sg13g2_nand2_1/A/B` cell_rise | -6.74% (inv, rise launch, inverter dummies) | -3.5%, -6.7 to -0.6% | -1.68% (-6.82 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_25C` | -2.56% (-1.88 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -6.58% (inv, rise launch, inverter dummies) | -3.6%, -6.6 to -0.7% | -1.43% (-5.92 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_85C` | -2.45% (-1.28 ps), `sg13g2_buf_8/A/default` cell_rise | -6.51% (nand2, fall launch, inverter dummies) | -3.6%, -6.5 to -0.9% | -0.99% (-1.97 ps), mux2 A0, input fall, middle slew, delay | +2.73% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_125C` | -3.12% (-0.86 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -6.52% (nand3, fall launch, inverter dummies) | -3.6%, -6.5 to -0.9% | -0.95% (-1.43 ps), buf_8 A, input rise, middle slew, delay | +2.73% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_m40C` | -1.77% (-2.03 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.07% (nand2, fall launch, inverter dummies) | -3.4%, -7.1 to +0.2% | -2.56% (-13.92 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_0C` | -2.44% (-0.93 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -6.95% (nand3, fall launch, inverter dummies) | -3.5%, -6.9 to -0.2% | -2.45% (-13.35 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_25C` | -1.93% (-0.84 ps), `sg13g2_inv_1/A/default` cell_fall | -6.87% (nand3, fall launch, inverter dummies) | -3.5%, -6.9 to -0.5% | -2.24% (-12.22 ps), mux2 A0, input fall, slowest slew, delay | +2.73% (a21oi B1, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_85C` | -1.73% (-1.71 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -6.59% (nand3, fall launch, inverter dummies) | -3.4%, -6.6 to -0.9% | -1.58% (-8.55 ps), mux2 A0, input fall, slowest slew, delay | +2.71% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_125C` | -2.18% (-0.82 ps), `sg13g2_nand2_1/B/A` cell_rise | -6.52% (nand2, fall launch, inverter dummies) | -3.3%, -6.5 to -0.7% | -1.14% (-3.09 ps), mux2 A0, input fall, middle slew, delay | +2.71% (nand3 C, rise, delay) | 0 of 54, 22 left out |
| `ff_1p65V_m40C` | -3.10% (-1.77 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -7.94% (inv, rise launch, inverter dummies) | -4.1%, -7.9 to -0.8% | -1.30% (-4.17 ps), mux2 A0, input fall, slowest slew, delay | +2.72% (nand3 A, fall, delay) | 0 of 54, 22 left out |
| `ff_1p65V_0C` | -3.07% (-0.92 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -7.76% (inv, rise launch, inverter dummies) | -4.1%, -7.8 to -0.9% | -1.06% (-1.56 ps), mux2 A0, input fall, middle slew, delay | +2.72% (nand2 B, rise, delay) | 0 of 54, 22 left out |
| `ff_1p65V_25C` | -2.53% (-1.58 ps), `sg13g2_mux2_1/A1/A0&S` cell_rise | -7.63% (inv, rise launch, inverter dummies) | -4.1%, -7.6 to -0.8% | -1.00% (-1.09 ps), buf_8 A, input rise, middle slew, delay | +2.72% (a21oi B1, rise, delay) | 0 of 54, 22 left out |
| `ff_1p65V_85C` | -14.33% (-1.74 ps), `sg13g2_o21ai_1/A2/!A1&B1` cell_fall | -7.31% (inv, rise launch, inverter dummies) | -4.1%, -7.3 to -0.9% | -0.94% (-1.06 ps), buf_8 A, input rise, middle slew, delay | +2.71% (o21ai B1, fall, delay) | 0 of 54, 22 left out |
| `ff_1p65V_125C` | -9.05% (-1.28 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -7.07% (inv, rise launch, inverter dummies) | -4.1%, -7.1 to -1.1% | -0.90% (-1.04 ps), buf_8 A, input rise, middle slew, delay | +2.71% (o21ai B1, fall, delay) | 0 of 54, 22 left out |

least margin to the pin and chain bounds: 0.05 points (pin slew, ss_1p08V_125C, mux2 S, rising edge, -4.95% against 5%)

Earlier versions of this report are in the history of this file: the delay and slew fit at 86b6f4a, the charge window with the paced decks at 5a8b7f5, eight cells with the fixed step at fcbcda2, and four cells with PWL inputs at ad2e15b.
