# Libraries of the default study

Commands `rovit refine study/default.toml`, `rovit characterize study/default.toml`, and `rovit check-unseen`, `check-map`, `check-pin-in-place`, `check-arcs-in-place`, `check-maxcap` and `check-chain` on `study/default.toml`, each with `-j4 --build build-default`, run with the program of commit cb538d5 on 2026-12-20. The refined grids of that run are committed in `study/grids/default.toml`. The table below was written by `python3 scripts/library_report.py build-default/checks study/default.toml` from the checks' own output files. The sweep was not part of this run.

The default study writes 30 libraries: the four built cells at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. Every library carries its own driver waveforms, from `sg13g2_inv_1` at that library's process, supply and temperature, and every arc deck drove its cell with them.

| check | bound | result over the 30 libraries |
|---|---|---|
| unseen points, 4 per timing group | 5% or 2 ps | all 570 timing groups met it |
| Yosys maps `tests/cases/map_small.v` | pass or fail | all 30 passed |
| chain timing, nand3 and a21oi chains with loaded dummies, per launch edge | 10% | all 120 launch edges met it; worst +5.83% (nand3, `ff_1p65V_m40C`, rising launch) |
| arcs in place, slowest and middle slew of one arc per cell | 5% or 2 ps | all 480 arcs met it |
| `max_capacitance` of nand3 at `ss_1p08V_m40C` | 2% | 2.50731 ns against `max_transition` 2.5074 ns |
| pin capacitance in place | 3% | 164 of the 240 pin edges missed (worst +11.82%, `sg13g2_inv_1` A rising at `ff_1p65V_m40C`) |
| driver waveform point density | 0.1% | largest change 0.064% (`ff_1p65V_85C`, 2.507 ns into 1 fF) |

The pin capacitance misses stand on `signoff/pending` by name with their errors. In this run the check listed only the 22 misses of the CI corner points as known, so it exited with a failure on the other 142, which were then added to the list. All misses are positive, so the written capacitance is larger than what an `sg13g2_inv_1` sees at the pin, and they grow with the corner's speed, from 1 of 8 pin edges at `ss_1p08V` to all 8 at `ff_1p65V_m40C`. The charge window of the capacitance holds the tail of the input edge, while the receiving cell's output already moves, and the driver's 50% delay does not see that charge (design review row W11).

| library | unseen points, nearest the bound | chain timing, worst | arcs in place, nearest the bound | pin capacitance in place, worst | pin edges above the bound |
|---|---|---|---|---|---|
| `tt_1p20V_m40C` | -1.67% (-2.57 ps), `sg13g2_nand3_1/C/default` cell_rise | -3.41% (nand3, fall launch) | -1.70% (-4.96 ps), a21oi A1, input fall, middle slew, delay | +5.07% (a21oi A1, fall) | 5 of 8 |
| `tt_1p20V_0C` | -1.80% (-0.63 ps), `sg13g2_nand2_1/A/default` cell_rise | -3.32% (nand3, fall launch) | -1.56% (-4.53 ps), a21oi A1, input fall, middle slew, delay | +5.19% (a21oi A1, fall) | 5 of 8 |
| `tt_1p20V_25C` | -3.11% (-1.01 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -3.22% (nand3, fall launch) | -1.42% (-4.11 ps), a21oi A1, input fall, middle slew, delay | +5.29% (a21oi A1, fall) | 5 of 8 |
| `tt_1p20V_85C` | -1.86% (-0.80 ps), `sg13g2_nand2_1/B/A` cell_rise | -2.83% (nand3, fall launch) | -1.02% (-2.85 ps), a21oi A1, input fall, middle slew, delay | +5.55% (a21oi A1, fall) | 5 of 8 |
| `tt_1p20V_125C` | -1.50% (-3.99 ps), `sg13g2_nand3_1/A/default` cell_rise | -2.51% (nand3, fall launch) | -0.70% (-1.91 ps), a21oi A1, input fall, middle slew, delay | +5.73% (a21oi A1, fall) | 5 of 8 |
| `ss_1p08V_m40C` | -1.34% (-2.64 ps), `sg13g2_nand2_1/B/default` cell_rise | -5.74% (nand3, fall launch) | -2.13% (-9.42 ps), a21oi A1, input fall, middle slew, delay | +4.06% (a21oi A1, fall) | 1 of 8 |
| `ss_1p08V_0C` | +1.63% (+0.66 ps), `sg13g2_a21oi_1/B1/A1&!A2` fall_transition | -5.58% (nand3, fall launch) | -2.17% (-9.58 ps), a21oi A1, input fall, middle slew, delay | +4.21% (a21oi A1, fall) | 1 of 8 |
| `ss_1p08V_25C` | +2.17% (+0.79 ps), `sg13g2_nand3_1/A/default` rise_transition | -5.43% (nand3, fall launch) | -2.07% (-9.07 ps), a21oi A1, input fall, middle slew, delay | +4.32% (a21oi A1, fall) | 1 of 8 |
| `ss_1p08V_85C` | -1.49% (-2.82 ps), `sg13g2_nand2_1/A/default` cell_rise | -4.97% (nand3, fall launch) | -1.75% (-7.41 ps), a21oi A1, input fall, middle slew, delay | +4.64% (a21oi A1, fall) | 3 of 8 |
| `ss_1p08V_125C` | -1.82% (-1.91 ps), `sg13g2_nand2_1/A/default` cell_rise | -4.60% (nand3, fall launch) | -1.41% (-5.78 ps), a21oi A1, input fall, middle slew, delay | +4.88% (a21oi A1, fall) | 3 of 8 |
| `ff_1p32V_m40C` | -2.29% (-0.93 ps), `sg13g2_nand3_1/C/default` cell_rise | +2.17% (nand3, rise launch) | -0.94% (-1.86 ps), a21oi A1, input fall, middle slew, delay | +8.14% (inv A, rise) | 6 of 8 |
| `ff_1p32V_0C` | -2.92% (-0.92 ps), `sg13g2_nand2_1/A/B` cell_rise | +2.00% (nand3, rise launch) | -0.74% (-1.47 ps), a21oi A1, input fall, middle slew, delay | +8.20% (inv A, rise) | 7 of 8 |
| `ff_1p32V_25C` | -2.58% (-1.11 ps), `sg13g2_a21oi_1/B1/default` cell_fall | +1.91% (nand3, rise launch) | -0.62% (-1.22 ps), a21oi A1, input fall, middle slew, delay | +8.16% (inv A, rise) | 7 of 8 |
| `ff_1p32V_85C` | -2.47% (-1.00 ps), `sg13g2_nand3_1/A/B&C` cell_rise | +1.81% (nand3, rise launch) | -0.35% (-0.67 ps), a21oi A1, input fall, middle slew, delay | +7.93% (inv A, rise) | 6 of 8 |
| `ff_1p32V_125C` | -4.92% (-1.14 ps), `sg13g2_nand3_1/A/B&C` cell_rise | +1.80% (nand3, rise launch) | -0.22% (-0.84 ps), inv A, input rise, slowest slew, transition | +7.75% (inv A, rise) | 6 of 8 |
| `tt_1p50V_m40C` | -3.20% (-0.85 ps), `sg13g2_a21oi_1/B1/default` cell_fall | +1.85% (nand3, rise launch) | -0.97% (-1.90 ps), a21oi A1, input fall, middle slew, delay | +9.03% (inv A, rise) | 7 of 8 |
| `tt_1p50V_0C` | -1.47% (-0.95 ps), `sg13g2_nand3_1/B/default` cell_rise | +1.51% (nand3, rise launch) | -0.83% (-1.65 ps), a21oi A1, input fall, middle slew, delay | +8.91% (inv A, rise) | 7 of 8 |
| `tt_1p50V_25C` | -1.61% (-1.88 ps), `sg13g2_nand3_1/C/A&B` cell_rise | +1.33% (nand3, rise launch) | -0.73% (-1.45 ps), a21oi A1, input fall, middle slew, delay | +8.79% (inv A, rise) | 7 of 8 |
| `tt_1p50V_85C` | -2.89% (-0.77 ps), `sg13g2_inv_1/A/default` cell_rise | +1.07% (nand3, rise launch) | -0.49% (-0.96 ps), a21oi A1, input fall, middle slew, delay | +8.40% (inv A, rise) | 7 of 8 |
| `tt_1p50V_125C` | -3.40% (-0.84 ps), `sg13g2_a21oi_1/B1/A1&!A2` cell_fall | -1.15% (nand3, fall launch) | -0.33% (-0.66 ps), a21oi A1, input fall, middle slew, delay | +8.12% (inv A, rise) | 7 of 8 |
| `ss_1p35V_m40C` | +1.52% (+0.69 ps), `sg13g2_nand2_1/A/B` rise_transition | -3.65% (nand3, fall launch) | -1.68% (-4.72 ps), a21oi A1, input fall, middle slew, delay | +5.34% (inv A, rise) | 5 of 8 |
| `ss_1p35V_0C` | +1.83% (+0.84 ps), `sg13g2_nand2_1/A/B` rise_transition | -3.67% (nand3, fall launch) | -1.70% (-4.85 ps), a21oi A1, input fall, middle slew, delay | +5.35% (inv A, rise) | 5 of 8 |
| `ss_1p35V_25C` | -3.15% (-0.94 ps), `sg13g2_a21oi_1/B1/default` cell_fall | -3.62% (nand3, fall launch) | -1.63% (-4.63 ps), a21oi A1, input fall, middle slew, delay | +5.32% (inv A, rise) | 5 of 8 |
| `ss_1p35V_85C` | +1.59% (+0.63 ps), `sg13g2_inv_1/A/default` rise_transition | -3.36% (nand3, fall launch) | -1.28% (-3.63 ps), a21oi A1, input fall, middle slew, delay | +5.46% (a21oi A1, fall) | 5 of 8 |
| `ss_1p35V_125C` | -3.03% (-0.93 ps), `sg13g2_inv_1/A/default` cell_rise | -3.11% (nand3, fall launch) | -0.96% (-2.66 ps), a21oi A1, input fall, middle slew, delay | +5.60% (a21oi A1, fall) | 5 of 8 |
| `ff_1p65V_m40C` | -3.07% (-2.16 ps), `sg13g2_nand3_1/A/B&C` cell_rise | +5.83% (nand3, rise launch) | -0.35% (-0.48 ps), a21oi A1, input fall, middle slew, delay | +11.82% (inv A, rise) | 8 of 8 |
| `ff_1p65V_0C` | -2.17% (-1.54 ps), `sg13g2_nand2_1/A/default` cell_rise | +5.47% (nand3, rise launch) | -0.30% (-0.25 ps), inv A, input rise, middle slew, transition | +11.59% (inv A, rise) | 8 of 8 |
| `ff_1p65V_25C` | -2.22% (-1.80 ps), `sg13g2_a21oi_1/B1/default` cell_fall | +5.29% (nand3, rise launch) | -0.28% (-0.24 ps), inv A, input rise, middle slew, transition | +11.39% (inv A, rise) | 8 of 8 |
| `ff_1p65V_85C` | -2.02% (-1.70 ps), `sg13g2_nand3_1/A/default` cell_rise | +4.49% (nand3, rise launch) | -0.24% (-0.22 ps), inv A, input rise, middle slew, transition | +10.82% (inv A, rise) | 7 of 8 |
| `ff_1p65V_125C` | -2.81% (-0.77 ps), `sg13g2_nand2_1/B/A` cell_rise | +4.00% (nand3, rise launch) | -0.24% (-0.88 ps), inv A, input rise, slowest slew, transition | +10.44% (inv A, rise) | 7 of 8 |

The previous version of this report, with straight-ramp inputs and the unseen-point check alone, was made at 679d0a4 and is in the history of this file.
