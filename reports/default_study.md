# Libraries of the default study

Commands `rovit characterize study/default.toml`, then `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap`, `check-chain`, `check-leakage` and `check-map --design tests/cases/map_mux_xor.v` on `study/default.toml`, each with `-j 8 --build build-default`, run with the program of commit 5a8b7f5 on 2026-12-21 (arc and in-place decks with the paced step of design review N19). The characterisation used the committed grids of `study/grids/default.toml` without refining. It ran twice. The first run held the 52 `[[exclude]]` entries of the run before, with the program of fcbcda2, and its pin check failed on two stale exclusions, xor2 at `ss_1p35V_m40C` and o21ai at `tt_1p50V_125C`, whose pin slews now pass by 0.01 ps. The second run holds the 50 entries that `study/default.toml` now has, written from the first run's `build-default/checks/pin_in_place.csv`, and read every deck from its cache; every figure below is from it. The driver waveform, pin capacitance and chain decks, which this change left alone, were read from the cache of earlier runs of the same decks. The table was written by `python3 scripts/library_report.py build-default/checks study/default.toml` from the checks' own output files. The sweep was not part of this run.

The default study writes 30 libraries: the eight cells at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Each library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every pin capacitance is the charge to 0.6 of the pin's own edge over 0.6 of the swing (`pin_cap_share`). `build-default/lib-full/` holds every cell at every point, and the own checks judge that file; `build-default/lib/` leaves out the 50 cell and corner pairs below.

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 1290 timing groups (43 per library) met it; the largest error in per cent, -14.29% = -1.74 ps (`sg13g2_o21ai_1` A2 with B1 and not A1, `cell_fall`, `ff_1p65V_85C`), lies inside the 2 ps floor |
| Yosys maps `tests/cases/map_small.v` and `tests/cases/map_mux_xor.v` | pass or fail | all 60 passed; ABC placed the mux and the XORs at `ss_1p08V_m40C`, `ss_1p08V_0C`, `ss_1p08V_25C` and `ss_1p35V_m40C`, and inverters and NANDs elsewhere |
| chain timing, the six study cells' chains with loaded dummies, per launch edge | 10% | all 260 launch edges of 130 cell chains met it; worst -9.30% (nand3, `ss_1p08V_m40C`, falling launch); every error negative, from -9.30 to -2.40% |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 960 arcs met it; worst delay -2.61% (mux2 A0, input fall, slowest slew, `ss_1p08V_0C`), worst transition +1.84% (a21oi A1, input fall, slowest slew, `ss_1p08V_0C`) |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 0.180314 pF, where the slowest output transition reaches the 2.5074 ns of `max_transition` to the printed digits |
| pin capacitance in place, driver delay and pin slew | 3%; 5% or 2 ps | 380 pin edges of written cells all met both; worst delay +2.16% (a21oi A1 falling, `ff_1p65V_m40C`), worst slew -10.41% = -1.52 ps (o21ai A1 rising, `ff_1p65V_85C`). Of the 100 pin edges of left-out cells, 75 miss and are listed |
| capacitance bench, nand3 A falling at `tt_1p20V_25C` | 1% | 2.5700 fF written against 2.5698 fF |
| leakage bench, nand2 A=1 B=1 at `tt_1p20V_25C` | 5% | +0.004% |
| driver waveform point density | 0.1% | largest change 0.051% (`ff_1p65V_85C`, 2.507 ns into 1 fF) |

The 50 left-out pairs are those where one capacitance per pin edge cannot give the driver both its delay and the pin's 20-80% time (design review N16 and N18): `sg13g2_buf_8` at 29 libraries (all but `ss_1p08V_m40C`; worst pin A rising -19.56% = -5.48 ps at `ff_1p65V_85C`), `sg13g2_xor2_1` at 19 (worst pin A rising -9.92% = -2.58 ps at `tt_1p50V_125C`) and `sg13g2_o21ai_1` at `tt_1p20V_125C` and `ss_1p35V_125C` (pin A1 rising, up to -8.68% = -2.15 ps). Each stands on `signoff/pending` as `rovit-spec:liberty:default:CELL/CORNER/present` with its error. The driver delay into the written value was within 1.6% at all of them. xor2 at `ss_1p35V_m40C` (pin A rising, -7.28% = -1.99 ps) and o21ai at `tt_1p50V_125C` (pin A1 rising, -10.22% = -1.99 ps) pass by 0.01 ps against the 2 ps floor and are written. That margin is smaller than the step error of the in-place deck, 0.131% of a 20 ps slew or about 0.03 ps on the bench of design review N19, so either pair can fall out again with a small change to the decks.

The three libraries at the kit's own corner points (`tt_1p20V_25C`, `ss_1p08V_125C`, `ff_1p32V_m40C`) are the same files as the CI run's at 5a8b7f5 apart from their `comment`, which names the study (compared with `diff`). signoff's kit median error on those CI libraries was 1.42%, 1.35% and 1.51% (README, "Libraries"); signoff was not run on the default study.

Every chain reads fast. With the driver's delay right, OpenSTA gives the chain nets a 20-80% time that is 3 to 26% short of the direct run, and the receiving cells read fast from it (design review rows P8 and P9). The pin column names the pin edge nearest its bound, whether on delay or on slew, among written cells.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.67% (-2.57 ps), `sg13g2_nand3_1/C/default` cell_rise | -8.55% (o21ai, rise launch) | -6.6%, -8.6 to -2.9% | -2.59% (-14.30 ps), mux2 A0, input fall, slowest slew, delay | -5.58% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_0C` | +2.60% (+9.90 ps), `sg13g2_xor2_1/B/default` cell_rise | -8.80% (o21ai, rise launch) | -6.7%, -8.8 to -2.8% | -2.15% (-11.74 ps), mux2 A0, input fall, slowest slew, delay | -6.51% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_25C` | -3.26% (-0.97 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -8.84% (o21ai, rise launch) | -6.8%, -8.8 to -2.9% | -1.80% (-9.78 ps), mux2 A0, input fall, slowest slew, delay | -7.04% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_85C` | -1.67% (-2.08 ps), `sg13g2_buf_8/A/default` cell_rise | -8.83% (o21ai, rise launch) | -6.8%, -8.8 to -3.1% | -1.25% (-3.39 ps), mux2 A0, input fall, middle slew, delay | -8.12% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_125C` | -2.52% (-0.80 ps), `sg13g2_a21oi_1/B1/!A1&!A2` cell_fall | -7.75% (a21oi, rise launch) | -6.4%, -7.8 to -3.3% | -0.91% (-2.44 ps), mux2 A0, input fall, middle slew, delay | -6.46% (a21oi A1, fall, slew) | 0 of 16, 6 left out |
| `ss_1p08V_m40C` | +1.89% (+0.72 ps), `sg13g2_o21ai_1/B1/A1&!A2` rise_transition | -9.30% (nand3, fall launch) | -6.6%, -9.3 to -3.1% | -2.54% (-25.74 ps), mux2 A0, input fall, slowest slew, delay | -3.88% (buf_8 A, fall, slew) | 0 of 16, 0 left out |
| `ss_1p08V_0C` | -1.63% (-2.03 ps), `sg13g2_o21ai_1/B1/A1&A2` cell_rise | -9.06% (nand3, fall launch) | -6.7%, -9.1 to -3.0% | -2.61% (-24.91 ps), mux2 A0, input fall, slowest slew, delay | -4.34% (xor2 A, fall, slew) | 0 of 16, 2 left out |
| `ss_1p08V_25C` | -1.53% (-0.54 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -8.92% (nand3, fall launch) | -6.7%, -8.9 to -3.0% | -2.49% (-22.75 ps), mux2 A0, input fall, slowest slew, delay | -4.67% (xor2 A, fall, slew) | 0 of 16, 2 left out |
| `ss_1p08V_85C` | -1.36% (-3.73 ps), `sg13g2_inv_1/A/default` cell_rise | -8.91% (o21ai, rise launch) | -6.9%, -8.9 to -3.1% | -1.93% (-15.77 ps), mux2 A0, input fall, slowest slew, delay | -4.69% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p08V_125C` | +2.23% (+0.84 ps), `sg13g2_o21ai_1/B1/!A1&A2` rise_transition | -8.80% (o21ai, rise launch) | -6.9%, -8.8 to -3.3% | -1.41% (-5.79 ps), a21oi A1, input fall, middle slew, delay | -5.49% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_m40C` | +2.62% (+1.41 ps), `sg13g2_xor2_1/B/default` rise_transition | -8.57% (o21ai, rise launch) | -6.3%, -8.6 to -3.7% | -1.80% (-6.88 ps), mux2 A0, input fall, slowest slew, delay | -8.78% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p32V_0C` | -2.62% (-1.82 ps), `sg13g2_mux2_1/A1/default` cell_rise | -8.51% (o21ai, rise launch) | -6.6%, -8.5 to -3.8% | -1.34% (-5.23 ps), mux2 A0, input fall, slowest slew, delay | -9.00% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_25C` | -2.84% (-0.96 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -8.47% (o21ai, rise launch) | -6.7%, -8.5 to -3.8% | -1.15% (-2.22 ps), mux2 A0, input fall, middle slew, delay | -9.28% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_85C` | -3.12% (-0.90 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -8.43% (o21ai, rise launch) | -6.8%, -8.4 to -4.1% | -0.89% (-1.35 ps), buf_8 A, input rise, middle slew, delay | -9.80% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_125C` | -2.34% (-1.85 ps), `sg13g2_mux2_1/A1/!A0&S` cell_rise | -8.39% (o21ai, rise launch) | -6.9%, -8.4 to -4.3% | -0.84% (-1.29 ps), buf_8 A, input rise, middle slew, delay | -9.85% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_m40C` | +2.69% (+5.38 ps), `sg13g2_xor2_1/B/default` cell_rise | -8.46% (o21ai, rise launch) | -6.2%, -8.5 to -3.0% | -2.04% (-7.93 ps), mux2 A0, input fall, slowest slew, delay | -8.89% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `tt_1p50V_0C` | -2.22% (-2.12 ps), `sg13g2_nand2_1/A/B` cell_rise | -8.49% (o21ai, rise launch) | -6.5%, -8.5 to -3.0% | -1.68% (-6.82 ps), mux2 A0, input fall, slowest slew, delay | -9.38% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_25C` | -2.56% (-1.88 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -8.47% (o21ai, rise launch) | -6.6%, -8.5 to -3.1% | -1.43% (-5.93 ps), mux2 A0, input fall, slowest slew, delay | -9.70% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_85C` | -2.45% (-1.28 ps), `sg13g2_buf_8/A/default` cell_rise | -8.41% (o21ai, rise launch) | -6.7%, -8.4 to -3.3% | -0.99% (-1.98 ps), mux2 A0, input fall, middle slew, delay | -10.05% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_125C` | -3.11% (-0.86 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -8.39% (o21ai, rise launch) | -6.8%, -8.4 to -3.4% | -0.94% (-1.42 ps), buf_8 A, input rise, middle slew, delay | -10.22% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_m40C` | -1.78% (-2.04 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -8.28% (o21ai, rise launch) | -6.3%, -8.3 to -2.4% | -2.56% (-13.89 ps), mux2 A0, input fall, slowest slew, delay | -7.28% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ss_1p35V_0C` | -2.45% (-0.93 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -8.54% (o21ai, rise launch) | -6.6%, -8.5 to -2.4% | -2.45% (-13.35 ps), mux2 A0, input fall, slowest slew, delay | -6.55% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_25C` | -1.93% (-0.84 ps), `sg13g2_inv_1/A/default` cell_fall | -8.65% (o21ai, rise launch) | -6.7%, -8.7 to -2.4% | -2.24% (-12.22 ps), mux2 A0, input fall, slowest slew, delay | -6.97% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_85C` | -1.73% (-1.71 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -8.72% (o21ai, rise launch) | -6.7%, -8.7 to -2.6% | -1.58% (-8.54 ps), mux2 A0, input fall, slowest slew, delay | -7.90% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_125C` | -2.17% (-0.82 ps), `sg13g2_nand2_1/B/A` cell_rise | -7.73% (nand3, fall launch) | -6.4%, -7.7 to -2.8% | -1.14% (-3.09 ps), mux2 A0, input fall, middle slew, delay | -5.74% (a21oi A1, fall, slew) | 0 of 16, 6 left out |
| `ff_1p65V_m40C` | -3.10% (-1.78 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -7.67% (o21ai, rise launch) | -6.0%, -7.7 to -3.4% | -1.31% (-4.17 ps), mux2 A0, input fall, slowest slew, delay | -8.91% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_0C` | -3.08% (-0.92 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -7.77% (o21ai, rise launch) | -6.0%, -7.8 to -3.4% | -1.06% (-1.57 ps), mux2 A0, input fall, middle slew, delay | -9.03% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_25C` | -2.53% (-1.59 ps), `sg13g2_mux2_1/A1/A0&S` cell_rise | -7.80% (o21ai, rise launch) | -6.1%, -7.8 to -3.4% | -1.00% (-1.09 ps), buf_8 A, input rise, middle slew, delay | -9.08% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_85C` | -14.29% (-1.74 ps), `sg13g2_o21ai_1/A2/!A1&B1` cell_fall | -7.86% (o21ai, rise launch) | -6.1%, -7.9 to -3.5% | -0.94% (-1.06 ps), buf_8 A, input rise, middle slew, delay | -9.25% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_125C` | -9.04% (-1.28 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -7.79% (o21ai, rise launch) | -6.2%, -7.8 to -3.6% | -0.90% (-1.04 ps), buf_8 A, input rise, middle slew, delay | -9.31% (xor2 A, rise, slew) | 0 of 16, 2 left out |

least margin to the pin and chain bounds: 0.03 points (pin slew, ss_1p35V_m40C, xor2 A, rising edge, -7.28% against 7.31% (2 ps))

Earlier versions of this report are in the history of this file: eight cells with the fixed step, with the program of fcbcda2, and four cells with PWL inputs at ad2e15b.
