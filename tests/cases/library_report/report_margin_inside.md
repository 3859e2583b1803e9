| library | unseen points, nearest the bound | chain timing, worst | chain timing, mean and range | arcs in place, nearest the bound | pin capacitance in place, nearest the bound | pin edges above the bound |
|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | -0.53% (-0.97 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | -3.21% (nand3, fall launch, fanout dummies) | -2.0%, -3.2 to -0.9% | -0.23% (-0.48 ps), nand3 A, input fall, middle slew, transition | +2.99% (a21oi A1, rise, delay) | 0 of 4, 0 left out |
| `ff_1p32V_125C` | -0.34% (-3.55 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | +1.81% (nand3, rise launch, fanout dummies) | +0.0%, -0.8 to +1.8% | -0.10% (-0.26 ps), nand3 A, input rise, middle slew, transition | +1.88% (a21oi A1, rise, delay) | 0 of 4, 0 left out |

least margin to the pin and chain bounds: 0.01 points (pin delay, tt_1p20V_25C, a21oi A1, rising edge, +2.99% against 3%)
