# Libraries of the default study

Commands `rovit characterize study/default.toml`, then `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap`, `check-chain`, `check-leakage` and `check-map --design tests/cases/map_mux_xor.v` on `study/default.toml`, each with `-j 8 --build build-default`, run with the program of commit fcbcda2 on 2026-12-21 (arc decks with the B source input of design review N17). The characterisation used the committed grids of `study/grids/default.toml` without refining. It ran twice: first with no `[[exclude]]` entry, when the pin check failed on the misses below, and again with the 52 entries that `study/default.toml` now holds, written from the first run's `build-default/checks/pin_in_place.csv`. The second run read every deck from the cache of the first, and every figure below is from it. The driver waveform and pin capacitance decks, which this change left alone, were read from the cache of earlier runs of the same decks. The table was written by `python3 scripts/library_report.py build-default/checks study/default.toml` from the checks' own output files. The sweep was not part of this run.

The default study writes 30 libraries: the eight cells at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Each library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every pin capacitance is the charge to 0.6 of the pin's own edge over 0.6 of the swing (`pin_cap_share`). `build-default/lib-full/` holds every cell at every point, and the own checks judge that file; `build-default/lib/` leaves out the 52 cell and corner pairs below.

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 1290 timing groups (43 per library) met it; the largest error in per cent, -14.15% = -1.71 ps (`sg13g2_o21ai_1` A2 with B1 and not A1, `cell_fall`, `ff_1p65V_85C`), lies inside the 2 ps floor |
| Yosys maps `tests/cases/map_small.v` and `tests/cases/map_mux_xor.v` | pass or fail | all 60 passed; ABC placed the mux and the XORs at `ss_1p08V_m40C`, `ss_1p08V_0C` and `ss_1p08V_25C`, and inverters and NANDs elsewhere |
| chain timing, the six study cells' chains with loaded dummies, per launch edge | 10% | all 256 launch edges of 128 cell chains met it; worst -9.28% (nand3, `ss_1p08V_m40C`, falling launch); every error negative, from -9.28 to -2.36% |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 960 arcs met it; worst delay -2.72% (a21oi A1, input fall, middle slew, `ss_1p08V_0C`), worst transition +2.90% (a21oi A1, input fall, slowest slew, `ss_1p08V_m40C`) |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 0.180361 pF, where the slowest output transition reaches 2.50732 ns against 2.5074 ns |
| pin capacitance in place, driver delay and pin slew | 3%; 5% or 2 ps | 376 pin edges of written cells all met both; worst delay +2.16% (a21oi A1 falling, `ff_1p65V_m40C`), worst slew -10.40% = -1.52 ps (o21ai A1 rising, `ff_1p65V_85C`). Of the 104 pin edges of left-out cells, 77 miss and are listed |
| capacitance bench, nand3 A falling at `tt_1p20V_25C` | 1% | 2.5700 fF written against 2.5698 fF |
| leakage bench, nand2 A=1 B=1 at `tt_1p20V_25C` | 5% | +0.004% |
| driver waveform point density | 0.1% | largest change 0.051% (`ff_1p65V_85C`, 2.507 ns into 1 fF) |

The 52 left-out pairs are those where one capacitance per pin edge cannot give the driver both its delay and the pin's 20-80% time (design review N16 and N18): `sg13g2_buf_8` at 29 libraries (all but `ss_1p08V_m40C`; worst pin A rising -19.55% = -5.17 ps at `ff_1p65V_25C`), `sg13g2_xor2_1` at 20 (worst pin A rising -9.89% = -2.57 ps at `tt_1p50V_125C`) and `sg13g2_o21ai_1` at `tt_1p20V_125C`, `tt_1p50V_125C` and `ss_1p35V_125C` (pin A1 rising, -8.45 to -10.34%, 2.01 to 2.15 ps). Each stands on `signoff/pending` as `rovit-spec:liberty:default:CELL/CORNER/present` with its error. The driver delay into the written value was within 2% at all of them.

The three libraries at the kit's own corner points (`tt_1p20V_25C`, `ss_1p08V_125C`, `ff_1p32V_m40C`) are the same files as the CI run's at fcbcda2 apart from their `comment`, which names the study (compared with `diff`). signoff's kit median error on those CI libraries was 1.47%, 1.41% and 1.55% (README, "Libraries"); signoff was not run on the default study.

Every chain reads fast. With the driver's delay right, OpenSTA gives the chain nets a 20-80% time that is 3 to 26% short of the direct run, and the receiving cells read fast from it (design review rows P8 and P9). The pin column names the pin edge nearest its bound, whether on delay or on slew, among written cells.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.69% (-2.59 ps), `sg13g2_nand3_1/C/default` cell_rise | -8.57% (o21ai, rise launch) | -6.6%, -8.6 to -2.8% | -2.58% (-14.26 ps), mux2 A0, input fall, slowest slew, delay | -5.63% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_0C` | +2.58% (+9.84 ps), `sg13g2_xor2_1/B/default` cell_rise | -8.80% (o21ai, rise launch) | -6.7%, -8.8 to -2.8% | -2.16% (-11.80 ps), mux2 A0, input fall, slowest slew, delay | -6.59% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_25C` | -1.72% (-0.75 ps), `sg13g2_o21ai_1/B1/!A1&A2` cell_rise | -8.85% (o21ai, rise launch) | -6.8%, -8.8 to -2.8% | -1.86% (-4.41 ps), a21oi A1, input fall, middle slew, delay | -7.12% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_85C` | -2.03% (-2.14 ps), `sg13g2_buf_8/A/default` cell_rise | -8.84% (o21ai, rise launch) | -6.8%, -8.8 to -3.0% | -1.34% (-3.05 ps), a21oi A1, input fall, middle slew, delay | -8.16% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p20V_125C` | -2.97% (-0.80 ps), `sg13g2_a21oi_1/B1/!A1&!A2` cell_fall | -7.75% (a21oi, rise launch) | -6.4%, -7.7 to -3.3% | -0.92% (-2.03 ps), a21oi A1, input fall, middle slew, delay | -6.46% (a21oi A1, fall, slew) | 0 of 16, 6 left out |
| `ss_1p08V_m40C` | +1.84% (+0.71 ps), `sg13g2_o21ai_1/B1/A1&!A2` rise_transition | -9.28% (nand3, fall launch) | -6.5%, -9.3 to -3.1% | +2.90% (+14.91 ps), a21oi A1, input fall, slowest slew, transition | -3.89% (buf_8 A, rise, slew) | 0 of 16, 0 left out |
| `ss_1p08V_0C` | -1.63% (-2.03 ps), `sg13g2_o21ai_1/B1/A1&A2` cell_rise | -9.05% (nand3, fall launch) | -6.6%, -9.1 to -2.9% | +2.88% (+15.31 ps), a21oi A1, input fall, slowest slew, transition | -4.33% (xor2 A, fall, slew) | 0 of 16, 2 left out |
| `ss_1p08V_25C` | -1.52% (-0.54 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -8.92% (o21ai, rise launch) | -6.7%, -8.9 to -2.9% | +2.63% (+14.25 ps), a21oi A1, input fall, slowest slew, transition | -4.67% (xor2 A, fall, slew) | 0 of 16, 2 left out |
| `ss_1p08V_85C` | -1.60% (-0.83 ps), `sg13g2_a21oi_1/B1/!A1&A2` cell_fall | -8.91% (o21ai, rise launch) | -6.9%, -8.9 to -3.1% | -2.25% (-7.83 ps), a21oi A1, input fall, middle slew, delay | -4.76% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p08V_125C` | +2.32% (+0.87 ps), `sg13g2_o21ai_1/B1/!A1&A2` rise_transition | -8.81% (o21ai, rise launch) | -6.9%, -8.8 to -3.2% | -1.84% (-6.15 ps), a21oi A1, input fall, middle slew, delay | -5.57% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_m40C` | +2.61% (+1.41 ps), `sg13g2_xor2_1/B/default` rise_transition | -8.58% (o21ai, rise launch) | -6.3%, -8.6 to -3.7% | -1.79% (-6.81 ps), mux2 A0, input fall, slowest slew, delay | -8.84% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p32V_0C` | -2.62% (-1.82 ps), `sg13g2_mux2_1/A1/default` cell_rise | -8.52% (o21ai, rise launch) | -6.6%, -8.5 to -3.7% | +1.35% (+1.55 ps), mux2 A0, input fall, slowest slew, transition | -9.07% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_25C` | -2.84% (-0.96 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -8.48% (o21ai, rise launch) | -6.7%, -8.5 to -3.8% | +1.46% (+1.55 ps), xor2 A, input fall, slowest slew, transition | -9.35% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_85C` | -3.83% (-0.97 ps), `sg13g2_mux2_1/S/A0&!A1` fall_transition | -8.44% (o21ai, rise launch) | -6.8%, -8.4 to -4.0% | +1.26% (+1.58 ps), mux2 A0, input fall, slowest slew, transition | -9.78% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ff_1p32V_125C` | -2.34% (-1.84 ps), `sg13g2_mux2_1/A1/!A0&S` cell_rise | -8.40% (o21ai, rise launch) | -6.9%, -8.4 to -4.2% | +0.94% (+1.24 ps), mux2 A0, input fall, slowest slew, transition | -9.90% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_m40C` | +2.66% (+5.32 ps), `sg13g2_xor2_1/B/default` cell_rise | -8.46% (o21ai, rise launch) | -6.2%, -8.5 to -3.0% | -2.02% (-7.84 ps), mux2 A0, input fall, slowest slew, delay | -8.90% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `tt_1p50V_0C` | -2.22% (-2.13 ps), `sg13g2_nand2_1/A/B` cell_rise | -8.50% (o21ai, rise launch) | -6.5%, -8.5 to -3.0% | -1.70% (-6.89 ps), mux2 A0, input fall, slowest slew, delay | -9.51% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_25C` | -2.75% (-1.35 ps), `sg13g2_buf_8/A/default` cell_rise | -8.47% (o21ai, rise launch) | -6.6%, -8.5 to -3.0% | +1.46% (+1.67 ps), mux2 A0, input fall, slowest slew, transition | -9.75% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_85C` | -1.89% (-2.98 ps), `sg13g2_nand3_1/A/default` cell_rise | -8.41% (o21ai, rise launch) | -6.7%, -8.4 to -3.2% | +1.27% (+1.56 ps), mux2 A0, input fall, slowest slew, transition | -10.17% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `tt_1p50V_125C` | -1.62% (-0.63 ps), `sg13g2_mux2_1/S/A0&!A1` rise_transition | -7.78% (a21oi, rise launch) | -6.4%, -7.8 to -3.4% | +1.13% (+1.45 ps), mux2 A0, input rise, slowest slew, transition | -7.70% (a21oi A1, fall, slew) | 0 of 16, 6 left out |
| `ss_1p35V_m40C` | -3.02% (-0.94 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -8.28% (o21ai, rise launch) | -6.5%, -8.3 to -2.4% | -2.58% (-14.02 ps), mux2 A0, input fall, slowest slew, delay | -5.84% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_0C` | -2.19% (-0.79 ps), `sg13g2_nand2_1/B/A` cell_rise | -8.54% (o21ai, rise launch) | -6.6%, -8.5 to -2.4% | -2.47% (-13.46 ps), mux2 A0, input fall, slowest slew, delay | -6.62% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_25C` | -1.94% (-0.85 ps), `sg13g2_inv_1/A/default` cell_fall | -8.66% (o21ai, rise launch) | -6.7%, -8.7 to -2.4% | -2.24% (-12.23 ps), mux2 A0, input fall, slowest slew, delay | -7.05% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_85C` | -1.74% (-1.72 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -8.72% (o21ai, rise launch) | -6.7%, -8.7 to -2.6% | -1.67% (-3.84 ps), a21oi A1, input fall, middle slew, delay | -7.95% (o21ai A1, rise, slew) | 0 of 16, 4 left out |
| `ss_1p35V_125C` | -2.22% (-0.88 ps), `sg13g2_mux2_1/S/A0&!A1` rise_transition | -7.72% (nand3, fall launch) | -6.4%, -7.7 to -2.8% | -1.25% (-2.81 ps), a21oi A1, input fall, middle slew, delay | -5.79% (a21oi A1, fall, slew) | 0 of 16, 6 left out |
| `ff_1p65V_m40C` | -3.10% (-1.78 ps), `sg13g2_mux2_1/A0/!A1&!S` cell_rise | -7.67% (o21ai, rise launch) | -6.0%, -7.7 to -3.4% | +2.05% (+1.85 ps), mux2 A0, input fall, slowest slew, transition | -9.00% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_0C` | -1.93% (-0.81 ps), `sg13g2_o21ai_1/B1/A1&A2` cell_fall | -7.77% (o21ai, rise launch) | -6.0%, -7.8 to -3.4% | +1.63% (+1.55 ps), mux2 A0, input fall, slowest slew, transition | -9.06% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_25C` | -2.53% (-1.59 ps), `sg13g2_mux2_1/A1/A0&S` cell_rise | -7.80% (o21ai, rise launch) | -6.1%, -7.8 to -3.4% | +2.00% (+1.96 ps), mux2 A0, input fall, slowest slew, transition | -9.11% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_85C` | -14.15% (-1.71 ps), `sg13g2_o21ai_1/A2/!A1&B1` cell_fall | -7.86% (o21ai, rise launch) | -6.1%, -7.9 to -3.4% | +1.22% (+1.32 ps), mux2 A0, input fall, slowest slew, transition | -9.22% (xor2 A, rise, slew) | 0 of 16, 2 left out |
| `ff_1p65V_125C` | -2.64% (-1.50 ps), `sg13g2_mux2_1/A0/A1&!S` cell_rise | -7.79% (o21ai, rise launch) | -6.2%, -7.8 to -3.6% | +1.13% (+1.29 ps), xor2 A, input fall, slowest slew, transition | -9.29% (xor2 A, rise, slew) | 0 of 16, 2 left out |

least margin to the pin and chain bounds: 0.15 points (pin slew, tt_1p20V_85C, o21ai A1, rising edge, -8.16% against 8.32% (2 ps))

The previous version of this report, on four cells with PWL inputs at ad2e15b, is in the history of this file.
