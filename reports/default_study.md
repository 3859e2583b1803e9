# Libraries of the default study

Commands `rovit characterize study/default.toml`, then `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap` and `check-chain` on `study/default.toml`, each with `-j 8 --build build-default`, run with the program of commit ad2e15b on 2026-12-20. The arc, waveform and chain decks were read from a cache that the share scan of the pin capacitance window (README, "Pin capacitance and max_capacitance") had filled with the same decks, and the characterisation used the committed grids of `study/grids/default.toml` without refining. The table below was written by `python3 scripts/library_report.py build-default/checks study/default.toml` from the checks' own output files. The sweep was not part of this run.

The default study writes 30 libraries: the four built cells at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Every library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every pin capacitance is the charge to 0.6 of the pin's own edge over 0.6 of the swing (`pin_cap_share`).

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 570 timing groups met it |
| Yosys maps `tests/cases/map_small.v` | pass or fail | all 30 passed |
| chain timing, nand3 and a21oi chains with loaded dummies, per launch edge | 10% | all 120 launch edges met it; worst -9.31% (nand3, `ss_1p08V_m40C`, falling launch); every error negative, mean -6.5 to -7.7% per library |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 480 arcs met it |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 0.180361 pF, where the slowest output transition reaches `max_transition` |
| pin capacitance in place, driver delay and pin slew | 3%; 5% or 2 ps | all 240 pin edges met both; worst delay +2.15% (a21oi A1 falling, `ff_1p65V_m40C`), worst slew -9.16% = -1.19 ps (a21oi A1 falling, `ff_1p65V_125C`) |
| capacitance bench, nand3 A falling at `tt_1p20V_25C` | 1% | 2.5700 fF written against 2.5698 fF |
| driver waveform point density | 0.1% | largest change 0.064% (`ff_1p65V_85C`, 2.507 ns into 1 fF) |

Every chain reads fast. With the driver's delay right, OpenSTA gives the chain nets a 20-80% time that is 10 to 18% short of the direct run, and the receiving cells read fast from it (design review rows P8 and P9). The least margin of the pin and chain checks is the chain at `ss_1p08V_m40C`, 0.69 points. The pin column names the pin edge nearest its bound, whether on delay or on slew.

| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.67% (-2.57 ps), `sg13g2_nand3_1/C/default` cell_rise | -7.99% (nand3, fall launch) | -7.0%, -8.0 to -6.3% | -1.70% (-4.96 ps), a21oi A1, input fall, middle slew, delay | -4.51% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p20V_0C` | -1.80% (-0.63 ps), `sg13g2_nand2_1/A/default` cell_rise | -7.90% (nand3, fall launch) | -7.0%, -7.9 to -6.2% | -1.56% (-4.53 ps), a21oi A1, input fall, middle slew, delay | -4.79% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p20V_25C` | -3.11% (-1.01 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.84% (nand3, fall launch) | -7.1%, -7.8 to -6.2% | -1.42% (-4.11 ps), a21oi A1, input fall, middle slew, delay | -5.03% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p20V_85C` | -1.86% (-0.80 ps), `sg13g2_nand2_1/B/A` cell_rise | -7.72% (a21oi, rise launch) | -7.0%, -7.7 to -6.1% | -1.02% (-2.85 ps), a21oi A1, input fall, middle slew, delay | -5.82% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p20V_125C` | -1.50% (-3.99 ps), `sg13g2_nand3_1/A/default` cell_rise | -7.76% (a21oi, rise launch) | -7.0%, -7.8 to -6.0% | -0.70% (-1.91 ps), a21oi A1, input fall, middle slew, delay | -6.46% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p08V_m40C` | -1.34% (-2.64 ps), `sg13g2_nand2_1/B/default` cell_rise | -9.31% (nand3, fall launch) | -7.7%, -9.3 to -6.4% | -2.13% (-9.42 ps), a21oi A1, input fall, middle slew, delay | +2.64% (nand3 A, rise, slew) | 0 of 8 |
| `ss_1p08V_0C` | +1.63% (+0.66 ps), `sg13g2_a21oi_1/B1/A1&!A2` fall_transition | -9.07% (nand3, fall launch) | -7.6%, -9.1 to -6.4% | -2.17% (-9.58 ps), a21oi A1, input fall, middle slew, delay | +2.60% (nand3 A, rise, slew) | 0 of 8 |
| `ss_1p08V_25C` | +2.17% (+0.79 ps), `sg13g2_nand3_1/A/default` rise_transition | -8.93% (nand3, fall launch) | -7.6%, -8.9 to -6.4% | -2.07% (-9.07 ps), a21oi A1, input fall, middle slew, delay | -2.87% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p08V_85C` | -1.49% (-2.82 ps), `sg13g2_nand2_1/A/default` cell_rise | -8.61% (nand3, fall launch) | -7.4%, -8.6 to -6.6% | -1.75% (-7.41 ps), a21oi A1, input fall, middle slew, delay | -3.59% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p08V_125C` | -1.82% (-1.91 ps), `sg13g2_nand2_1/A/default` cell_rise | -8.43% (nand3, fall launch) | -7.3%, -8.4 to -6.7% | -1.41% (-5.78 ps), a21oi A1, input fall, middle slew, delay | -4.20% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p32V_m40C` | -2.29% (-0.93 ps), `sg13g2_nand3_1/C/default` cell_rise | -7.28% (nand3, fall launch) | -6.6%, -7.3 to -5.7% | -0.94% (-1.86 ps), a21oi A1, input fall, middle slew, delay | -6.95% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p32V_0C` | -2.92% (-0.92 ps), `sg13g2_nand2_1/A/B` cell_rise | -7.39% (nand3, fall launch) | -6.6%, -7.4 to -5.9% | -0.74% (-1.47 ps), a21oi A1, input fall, middle slew, delay | -7.25% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p32V_25C` | -2.58% (-1.11 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.48% (nand3, fall launch) | -6.7%, -7.5 to -6.0% | -0.62% (-1.22 ps), a21oi A1, input fall, middle slew, delay | -7.51% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p32V_85C` | -2.47% (-1.00 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.67% (nand3, fall launch) | -6.9%, -7.7 to -6.2% | -0.35% (-0.67 ps), a21oi A1, input fall, middle slew, delay | -8.14% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p32V_125C` | -4.92% (-1.14 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.78% (nand3, fall launch) | -7.1%, -7.8 to -6.3% | -0.22% (-0.84 ps), inv A, input rise, slowest slew, transition | -8.55% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p50V_m40C` | -3.20% (-0.85 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.36% (a21oi, rise launch) | -6.5%, -7.4 to -5.7% | -0.97% (-1.90 ps), a21oi A1, input fall, middle slew, delay | +1.30% (a21oi A1, fall, delay) | 0 of 8 |
| `tt_1p50V_0C` | -1.47% (-0.95 ps), `sg13g2_nand3_1/B/default` cell_rise | -7.42% (a21oi, rise launch) | -6.6%, -7.4 to -5.8% | -0.83% (-1.65 ps), a21oi A1, input fall, middle slew, delay | -6.57% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p50V_25C` | -1.61% (-1.88 ps), `sg13g2_nand3_1/C/A&B` cell_rise | -7.54% (a21oi, rise launch) | -6.6%, -7.5 to -5.8% | -0.73% (-1.45 ps), a21oi A1, input fall, middle slew, delay | -6.77% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p50V_85C` | -2.89% (-0.77 ps), `sg13g2_inv_1/A/default` cell_rise | -7.71% (a21oi, rise launch) | -6.8%, -7.7 to -6.1% | -0.49% (-0.96 ps), a21oi A1, input fall, middle slew, delay | -7.33% (a21oi A1, fall, slew) | 0 of 8 |
| `tt_1p50V_125C` | -3.40% (-0.84 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -7.79% (a21oi, rise launch) | -7.0%, -7.8 to -6.2% | -0.33% (-0.66 ps), a21oi A1, input fall, middle slew, delay | -7.70% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p35V_m40C` | +1.52% (+0.69 ps), `sg13g2_nand2_1/A/B` rise_transition | -8.08% (nand3, fall launch) | -7.0%, -8.1 to -6.0% | -1.68% (-4.72 ps), a21oi A1, input fall, middle slew, delay | -4.17% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p35V_0C` | +1.83% (+0.84 ps), `sg13g2_nand2_1/A/B` rise_transition | -8.04% (nand3, fall launch) | -7.1%, -8.0 to -6.1% | -1.70% (-4.85 ps), a21oi A1, input fall, middle slew, delay | -4.38% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p35V_25C` | -3.15% (-0.94 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -8.00% (nand3, fall launch) | -7.1%, -8.0 to -6.2% | -1.63% (-4.63 ps), a21oi A1, input fall, middle slew, delay | -4.59% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p35V_85C` | +1.59% (+0.63 ps), `sg13g2_inv_1/A/default` rise_transition | -7.87% (nand3, fall launch) | -7.1%, -7.9 to -6.3% | -1.28% (-3.63 ps), a21oi A1, input fall, middle slew, delay | -5.25% (a21oi A1, fall, slew) | 0 of 8 |
| `ss_1p35V_125C` | -3.03% (-0.93 ps), `sg13g2_inv_1/A/default` cell_rise | -7.74% (nand3, fall launch) | -7.1%, -7.7 to -6.2% | -0.96% (-2.66 ps), a21oi A1, input fall, middle slew, delay | -5.79% (a21oi A1, fall, slew) | 0 of 8 |
| `ff_1p65V_m40C` | -3.07% (-2.16 ps), `sg13g2_nand3_1/A/B&C` cell_rise | -7.34% (a21oi, rise launch) | -6.5%, -7.3 to -5.8% | -0.35% (-0.48 ps), a21oi A1, input fall, middle slew, delay | +2.15% (a21oi A1, fall, delay) | 0 of 8 |
| `ff_1p65V_0C` | -2.17% (-1.54 ps), `sg13g2_nand2_1/A/default` cell_rise | -7.46% (a21oi, rise launch) | -6.6%, -7.5 to -5.9% | -0.30% (-0.25 ps), inv A, input rise, middle slew, transition | +2.09% (a21oi A1, fall, delay) | 0 of 8 |
| `ff_1p65V_25C` | -2.22% (-1.80 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -7.52% (a21oi, rise launch) | -6.7%, -7.5 to -5.9% | -0.28% (-0.24 ps), inv A, input rise, middle slew, transition | +2.05% (a21oi A1, fall, delay) | 0 of 8 |
| `ff_1p65V_85C` | -2.02% (-1.70 ps), `sg13g2_nand3_1/A/default` cell_rise | -7.58% (a21oi, rise launch) | -6.7%, -7.6 to -6.0% | -0.24% (-0.22 ps), inv A, input rise, middle slew, transition | +1.93% (a21oi A1, fall, delay) | 0 of 8 |
| `ff_1p65V_125C` | -2.81% (-0.77 ps), `sg13g2_nand2_1/B/A` cell_rise | -7.58% (a21oi, rise launch) | -6.8%, -7.6 to -6.2% | -0.24% (-0.88 ps), inv A, input rise, slowest slew, transition | +1.83% (a21oi A1, fall, delay) | 0 of 8 |

least margin to the pin and chain bounds: 0.69 points (chain timing, ss_1p08V_m40C, nand3, falling launch, -9.31% against 10%)

The previous version of this report, with the charge window over the whole input edge, was made at cb538d5 and is in the history of this file.
