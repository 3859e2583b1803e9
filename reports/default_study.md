# Libraries of the default study

Commands `rovit characterize study/default.toml`, then `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap`, `check-chain`, `check-leakage` and `check-map --design tests/cases/map_mux_xor.v` on `study/default.toml`, each with `-j 6 --build build-default`, run with the program of commit 86b6f4a on 2026-12-21, the first with the fitted pin capacitance (design review Q1). The characterisation used the committed grids of `study/grids/default.toml` without refining. It ran twice. The first run held the 50 `[[exclude]]` entries of the run before, made with the charge window at 5a8b7f5; its pin check judged every pin in every side state at the fitted values, failed on 79 pin edges of written cells and 7 stale exclusions, and its `build-default/checks/pin_in_place.csv` gave the 81 entries that `study/default.toml` now holds. The second run holds them and read every deck from its cache; every figure below is from it. The arc, driver waveform and unseen-point decks, which this change left alone, were read from the cache of a run of the same decks with the program of fc8f879 on the same day. The table of libraries was written by `python3 scripts/library_report.py build-default/checks study/default.toml` and the table of cells by `python3 scripts/written_cells.py study/default.toml`, both from the files named. The sweep was not part of this run.

The default study writes 30 libraries: the cells below at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Each library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every pin capacitance is fitted in place to the driver's delay and the pin's 20-80% time over the pin's side states. `build-default/lib-full/` holds every cell at every point, and the own checks judge that file; `build-default/lib/` leaves out the 81 cell and corner pairs below.

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 1290 timing groups (43 per library, left-out cells included) met it; the largest error in per cent, -14.33% = -1.74 ps (`sg13g2_o21ai_1` A2 with B1 and not A1, `cell_fall`, `ff_1p65V_85C`), lies inside the 2 ps floor |
| Yosys maps `tests/cases/map_small.v` and `tests/cases/map_mux_xor.v` | pass or fail | all 60 passed; ABC placed inverters and NANDs for the mux of XORs everywhere, the mux2 being written at three ss 1.08 V points only and the xor2 nowhere |
| chain timing, the written study cells' chains with loaded dummies, per launch edge | 10% | all 198 launch edges of 99 cell chains met it; worst -9.00% (nand3, `ss_1p08V_m40C`, falling launch); every error negative, from -9.00 to -2.84%, mean -6.51% |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 960 arcs met it; worst delay -2.61% (mux2 A0, input fall, slowest slew, `ss_1p08V_0C`) |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 0.180301 pF, where the slowest output transition reaches 2.50707 ns against the 2.5074 ns of `max_transition` (-0.01%) |
| pin capacitance in place, driver delay and pin slew, every pin in every side state | 3%; 5% or 2 ps | 1008 pin edges in side states of written cells all met both; nearest the bound buf_8 A rising at `tt_1p20V_m40C`, delay +2.93% and slew -5.08% (-1.94 ps, on the 2 ps floor); the largest slew error in per cent, -11.67% = -1.47 ps (o21ai A2 rising with B1=1, `ff_1p65V_m40C`), lies inside the floor. Of the 612 of left-out cells, 147 miss and are listed |
| fit bench, xor2 A falling with B=1 at `tt_1p20V_25C` | 1% | 4.9410 fF written against 4.9414 fF from the hand-written search (-0.009%) |
| leakage bench, nand2 A=1 B=1 at `tt_1p20V_25C` | 5% | +0.004% |
| driver waveform point density | 0.1% | largest change 0.051% (`ff_1p65V_0C`, 2.507 ns into 1 fF) |

The 81 left-out pairs are those where no one capacitance per pin edge gives the driver both its delay and the pin's 20-80% time in every side state (design review Q1 and N23), each decided on the pin check's direct run at the fitted value:

- `sg13g2_xor2_1` at all 30 libraries, for pin B rising: with A=0 the pin's slew needs a larger value than A=1's delay allows (worst `tt_1p50V_125C`, A=1 delay +7.13%). Pin A on its own misses at `ff_1p32V_125C` only, falling with B=1 (delay +3.00%, slew -8.78% = -2.00 ps), which is the marginal edge of design review Q6; the review's probe expected xor2 left out there alone, and did not cover pin B.
- `sg13g2_mux2_1` at 27, all but `ss_1p08V_m40C`, `ss_1p08V_0C` and `ss_1p08V_25C`, for pin S rising (and falling at `ff_1p32V_125C` and `ff_1p65V_125C`): A0=1 A1=0 reads the delay slow and A0=0 A1=1 the slew fast (worst `tt_1p50V_125C`, delay +4.46% and slew -12.27%). The window's check never judged pin S.
- `sg13g2_buf_8` at 24, all but the five ss 1.08 V points and `tt_1p20V_m40C`, for pin A rising (and falling at five 85 C and 125 C points): no value gives both the driver's delay and the pin's slew (worst `tt_1p50V_125C`, delay +6.61% and slew -11.83% = -4.40 ps). This is where the review's probe put it.

`sg13g2_o21ai_1`, which the window left out at two 125 C points, is written at all 30. Each left-out pair stands on `signoff/pending` as `rovit-spec:liberty:default:CELL/CORNER/present` with the errors of its worst pin edge and side state.

| corner point | cells written | left out |
|---|---|---|
| `tt_1p20V_m40C` | 6: nand3_1, a21oi_1, o21ai_1, buf_8, inv_1, nand2_1 | mux2_1, xor2_1 |
| `tt_1p20V_0C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_25C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_85C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `tt_1p20V_125C` | 5: nand3_1, a21oi_1, o21ai_1, inv_1, nand2_1 | mux2_1, xor2_1, buf_8 |
| `ss_1p08V_m40C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_0C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_25C` | 7: nand3_1, a21oi_1, o21ai_1, mux2_1, buf_8, inv_1, nand2_1 | xor2_1 |
| `ss_1p08V_85C` | 6: nand3_1, a21oi_1, o21ai_1, buf_8, inv_1, nand2_1 | mux2_1, xor2_1 |
| `ss_1p08V_125C` | 6: nand3_1, a21oi_1, o21ai_1, buf_8, inv_1, nand2_1 | mux2_1, xor2_1 |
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

81 cell and corner pairs left out of 240

The three libraries at the kit's own corner points (`tt_1p20V_25C`, `ss_1p08V_125C`, `ff_1p32V_m40C`) are the same files as those that `rovit characterize study/ci.toml` wrote with the program of 86b6f4a, apart from their `comment`, which names the study (compared with `diff`). signoff was not run on the default study.

Every chain reads fast. With the driver's delay right, OpenSTA gives the chain nets a 20-80% time that is 1.0 to 26.2% short of the direct run (mean -15.4% over the 990 nets of the written chains), and the receiving cells read fast from it: one capacitance per pin edge holds the pin's slew only at the fit's own edge rate (design review Q2). The pin column names the pin edge nearest its bound, whether on delay or on slew, among written cells, and the last column counts pin edges in side states, 54 per library.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.67% (-2.56 ps), `sg13g2_nand3_1/C/default` cell_rise | -8.01% (nand3, fall launch) | -6.1%, -8.0 to -3.9% | -2.58% (-14.28 ps), mux2 A0, input fall, slowest slew, delay | +2.93% (buf_8 A, rise, delay) | 0 of 54, 20 left out |
| `tt_1p20V_0C` | +2.60% (+9.91 ps), `sg13g2_xor2_1/B/default` cell_rise | -7.85% (nand3, fall launch) | -6.6%, -7.8 to -4.7% | -2.15% (-11.73 ps), mux2 A0, input fall, slowest slew, delay | +1.93% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_25C` | -3.25% (-0.97 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.72% (nand3, fall launch) | -6.5%, -7.7 to -4.8% | -1.80% (-9.77 ps), mux2 A0, input fall, slowest slew, delay | +2.11% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p20V_85C` | -1.67% (-2.08 ps), `sg13g2_buf_8/A/default` cell_rise | -7.28% (nand3, fall launch) | -6.3%, -7.3 to -5.1% | -1.25% (-3.39 ps), mux2 A0, input fall, middle slew, delay | -7.13% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `tt_1p20V_125C` | -2.51% (-0.80 ps), `sg13g2_a21oi_1/B1/!A1&!A2` cell_fall | -7.00% (nand3, fall launch) | -6.1%, -7.0 to -5.1% | -0.91% (-2.44 ps), mux2 A0, input fall, middle slew, delay | -7.49% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `ss_1p08V_m40C` | +1.89% (+0.72 ps), `sg13g2_o21ai_1/B1/A1&!A2` rise_transition | -9.00% (nand3, fall launch) | -6.2%, -9.0 to -3.0% | -2.54% (-25.72 ps), mux2 A0, input fall, slowest slew, delay | -2.74% (mux2 S, rise, slew) | 0 of 54, 8 left out |
| `ss_1p08V_0C` | -1.63% (-2.03 ps), `sg13g2_o21ai_1/B1/A1&A2` cell_rise | -8.78% (nand3, fall launch) | -6.1%, -8.8 to -2.9% | -2.61% (-24.91 ps), mux2 A0, input fall, slowest slew, delay | +2.13% (mux2 S, rise, delay) | 0 of 54, 8 left out |
| `ss_1p08V_25C` | -1.53% (-0.54 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -8.61% (nand3, fall launch) | -6.0%, -8.6 to -2.8% | -2.49% (-22.76 ps), mux2 A0, input fall, slowest slew, delay | +2.45% (mux2 S, rise, delay) | 0 of 54, 8 left out |
| `ss_1p08V_85C` | -1.36% (-3.74 ps), `sg13g2_inv_1/A/default` cell_rise | -8.19% (nand3, fall launch) | -5.9%, -8.2 to -3.7% | -1.94% (-15.79 ps), mux2 A0, input fall, slowest slew, delay | +2.28% (buf_8 A, rise, delay) | 0 of 54, 20 left out |
| `ss_1p08V_125C` | +2.24% (+0.85 ps), `sg13g2_o21ai_1/B1/!A1&A2` rise_transition | -7.87% (nand3, fall launch) | -5.7%, -7.9 to -3.5% | -1.41% (-5.79 ps), a21oi A1, input fall, middle slew, delay | +2.75% (buf_8 A, rise, delay) | 0 of 54, 20 left out |
| `ff_1p32V_m40C` | +2.60% (+1.41 ps), `sg13g2_xor2_1/B/default` rise_transition | -7.77% (o21ai, rise launch) | -6.8%, -7.8 to -5.6% | -1.81% (-6.90 ps), mux2 A0, input fall, slowest slew, delay | +2.07% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `ff_1p32V_0C` | -2.61% (-1.81 ps), `sg13g2_mux2_1/A1/default` cell_rise | -7.58% (nand3, fall launch) | -6.7%, -7.6 to -5.7% | -1.34% (-5.21 ps), mux2 A0, input fall, slowest slew, delay | +2.26% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `ff_1p32V_25C` | -2.84% (-0.96 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.58% (nand3, fall launch) | -6.7%, -7.6 to -5.7% | -1.15% (-2.22 ps), mux2 A0, input fall, middle slew, delay | -9.22% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `ff_1p32V_85C` | -3.12% (-0.90 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.57% (nand3, fall launch) | -6.6%, -7.6 to -5.8% | -0.88% (-1.34 ps), buf_8 A, input rise, middle slew, delay | -9.29% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `ff_1p32V_125C` | -2.33% (-1.83 ps), `sg13g2_mux2_1/A1/!A0&S` cell_rise | -7.53% (nand3, fall launch) | -6.5%, -7.5 to -5.9% | -0.84% (-1.28 ps), buf_8 A, input rise, middle slew, delay | -9.57% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `tt_1p50V_m40C` | +2.68% (+5.36 ps), `sg13g2_xor2_1/B/default` cell_rise | -7.83% (o21ai, rise launch) | -6.8%, -7.8 to -5.5% | -2.04% (-7.95 ps), mux2 A0, input fall, slowest slew, delay | +2.19% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_0C` | -2.23% (-2.13 ps), `sg13g2_nand2_1/A/B` cell_rise | -7.64% (o21ai, rise launch) | -6.7%, -7.6 to -5.5% | -1.68% (-6.82 ps), mux2 A0, input fall, slowest slew, delay | +2.42% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `tt_1p50V_25C` | -2.56% (-1.88 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -7.57% (a21oi, rise launch) | -6.7%, -7.6 to -5.5% | -1.43% (-5.92 ps), mux2 A0, input fall, slowest slew, delay | -9.46% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `tt_1p50V_85C` | -2.45% (-1.28 ps), `sg13g2_buf_8/A/default` cell_rise | -7.44% (a21oi, rise launch) | -6.6%, -7.4 to -5.5% | -0.99% (-1.97 ps), mux2 A0, input fall, middle slew, delay | -9.49% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `tt_1p50V_125C` | -3.12% (-0.86 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.34% (nand3, fall launch) | -6.5%, -7.3 to -5.5% | -0.95% (-1.43 ps), buf_8 A, input rise, middle slew, delay | -9.41% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `ss_1p35V_m40C` | -1.77% (-2.03 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -8.32% (nand3, fall launch) | -6.7%, -8.3 to -4.4% | -2.56% (-13.92 ps), mux2 A0, input fall, slowest slew, delay | +1.67% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_0C` | -2.44% (-0.93 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -8.16% (nand3, fall launch) | -6.7%, -8.2 to -4.5% | -2.45% (-13.35 ps), mux2 A0, input fall, slowest slew, delay | -6.37% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `ss_1p35V_25C` | -1.93% (-0.84 ps), `sg13g2_inv_1/A/default` cell_fall | -8.05% (nand3, fall launch) | -6.7%, -8.1 to -4.6% | -2.24% (-12.22 ps), mux2 A0, input fall, slowest slew, delay | +2.06% (a21oi A2, rise, delay) | 0 of 54, 22 left out |
| `ss_1p35V_85C` | -1.73% (-1.71 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -7.68% (nand3, fall launch) | -6.5%, -7.7 to -4.8% | -1.58% (-8.55 ps), mux2 A0, input fall, slowest slew, delay | -6.98% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `ss_1p35V_125C` | -2.18% (-0.82 ps), `sg13g2_nand2_1/B/A` cell_rise | -7.39% (nand3, fall launch) | -6.3%, -7.4 to -4.9% | -1.14% (-3.09 ps), mux2 A0, input fall, middle slew, delay | -7.31% (a21oi A2, rise, slew) | 0 of 54, 22 left out |
| `ff_1p65V_m40C` | -3.10% (-1.77 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -8.25% (a21oi, rise launch) | -7.4%, -8.2 to -6.4% | -1.30% (-4.17 ps), mux2 A0, input fall, slowest slew, delay | +2.25% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `ff_1p65V_0C` | -3.07% (-0.92 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -8.21% (a21oi, rise launch) | -7.3%, -8.2 to -6.5% | -1.06% (-1.56 ps), mux2 A0, input fall, middle slew, delay | -11.59% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `ff_1p65V_25C` | -2.53% (-1.58 ps), `sg13g2_mux2_1/A1/A0&S` cell_rise | -8.14% (a21oi, rise launch) | -7.3%, -8.1 to -6.5% | -1.00% (-1.09 ps), buf_8 A, input rise, middle slew, delay | +2.38% (o21ai A2, rise, delay) | 0 of 54, 22 left out |
| `ff_1p65V_85C` | -14.33% (-1.74 ps), `sg13g2_o21ai_1/A2/!A1&B1` cell_fall | -7.90% (a21oi, rise launch) | -7.1%, -7.9 to -6.4% | -0.94% (-1.06 ps), buf_8 A, input rise, middle slew, delay | -11.14% (o21ai A2, rise, slew) | 0 of 54, 22 left out |
| `ff_1p65V_125C` | -9.05% (-1.28 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -7.71% (a21oi, rise launch) | -7.0%, -7.7 to -6.3% | -0.90% (-1.04 ps), buf_8 A, input rise, middle slew, delay | -10.91% (o21ai A2, rise, slew) | 0 of 54, 22 left out |

least margin to the pin and chain bounds: 0.07 points (pin delay, tt_1p20V_m40C, buf_8 A, rising edge, +2.93% against 3%)

Earlier versions of this report are in the history of this file: the charge window with the paced decks at 5a8b7f5, eight cells with the fixed step at fcbcda2, and four cells with PWL inputs at ad2e15b.
