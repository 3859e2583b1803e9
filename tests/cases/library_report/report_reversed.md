| library | unseen points, nearest the bound | chain timing, worst | arcs in place, nearest the bound | pin capacitance in place, worst | pin edges above the bound |
|---|---|---|---|---|---|
| `ff_1p32V_125C` | -0.34% (-3.55 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | +1.81% (nand3, rise launch) | -0.10% (-0.26 ps), nand3 A, input rise, middle slew, transition | +6.84% (a21oi A1, fall) | 2 of 4 |
| `tt_1p20V_25C` | -0.53% (-0.97 ps), `sg13g2_a21oi_1/A1/A2&!B1` cell_fall | -3.21% (nand3, fall launch) | -0.23% (-0.48 ps), nand3 A, input fall, middle slew, transition | +5.29% (a21oi A1, fall) | 2 of 4 |
