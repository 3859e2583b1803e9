| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | -0.53% (-0.97 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | -9.20% (nand3, rise launch, fanout dummies) | -4.1%, -9.2 to -1.6% | -0.23% (-0.48 ps), nand3 A, input fall, middle slew, transition | +1.99% (nand3 A, fall, delay) | 0 of 4, 0 left out |
| `ff_1p32V_125C` | -0.34% (-3.55 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | +9.31% (a21oi, fall launch, fanout dummies) | +2.4%, -0.8 to +9.3% | -0.10% (-0.26 ps), nand3 A, input rise, middle slew, transition | +1.88% (a21oi A1, rise, delay) | 0 of 4, 0 left out |

least margin to the pin and chain bounds: 0.69 points (chain timing, ff_1p32V_125C, a21oi, falling launch, fanout dummies, +9.31% against 10%)
