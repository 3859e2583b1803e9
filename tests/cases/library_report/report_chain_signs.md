| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | -0.53% (-0.97 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | -9.10% (nand3, fall launch, fanout dummies) | -7.1%, -9.1 to -5.4% | -0.23% (-0.48 ps), nand3 A, input fall, middle slew, transition | +5.29% (a21oi A1, fall, delay) | 2 of 4, 0 left out |
| `ff_1p32V_125C` | -0.34% (-3.55 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | +3.10% (nand3, fall launch, fanout dummies) | +0.2%, -2.2 to +3.1% | -0.10% (-0.26 ps), nand3 A, input rise, middle slew, transition | +46.81% (a21oi A1, fall, slew) | 2 of 4, 0 left out |

least margin to the pin and chain bounds: -26.85 points (pin slew, ff_1p32V_125C, a21oi A1, falling edge, +46.81% against 19.96% (2 ps))
