### Worse end by corner and supply

| process | supply | worse at -40 C | worse at 125 C | tie | cells agree |
|---|---|---|---|---|---|
| tt | 1.08 V | nand3_1 rise (+1.19%), nand3_1 fall (+2.70%), a21oi_1 rise (+2.37%), a21oi_1 fall (+1.65%) | o21ai_1 rise (-1.98%), o21ai_1 fall (-4.64%) | none | no: o21ai_1 rise, o21ai_1 fall |
| tt | 1.20 V | none | nand3_1 rise (-5.32%), nand3_1 fall (-3.94%), a21oi_1 rise (-3.53%), a21oi_1 fall (-3.94%), o21ai_1 rise (-6.89%), o21ai_1 fall (-9.14%) | none | yes |
| ff | 1.08 V | a21oi_1 rise (+0.64%), a21oi_1 fall (+0.86%) | nand3_1 rise (-0.52%), o21ai_1 rise (-3.00%) | nand3_1 fall (+0.07%), o21ai_1 fall (-0.06%) | no, no majority end |
| ff | 1.20 V | a21oi_1 fall (+0.51%) | nand3_1 rise (-4.47%), nand3_1 fall (-3.92%), a21oi_1 rise (-4.55%), o21ai_1 rise (-7.05%) | o21ai_1 fall (-0.04%) | no: a21oi_1 fall, o21ai_1 fall |

### Inversion points

| process | supply | interior minimum (span) | falls to 125 C | no inversion |
|---|---|---|---|---|
| tt | 1.08 V | nand3_1 rise at 43 C (22 to 67 C) | 3 | 2 |
| tt | 1.20 V | none | 0 | 6 |
| ff | 1.08 V | nand3_1 fall at 58 C (31 to 85 C), a21oi_1 rise at 49 C (28 to 70 C) | 1 | 3 |
| ff | 1.20 V | none | 1 | 5 |

### Inversion voltage

| cell | process | edge | bracket | inversion voltage | sign change |
|---|---|---|---|---|---|
| nand3_1 | tt | rise | 1.08 to 1.20 V | 1.1019 V +/- 2.0 mV | -40 C worse below |
| nand3_1 | tt | fall | 1.08 to 1.20 V | 1.1352 V +/- 1.8 mV | -40 C worse below |
| nand3_1 | ff | rise | 0.90 to 1.08 V | 1.0688 V +/- 2.2 mV | -40 C worse below |
| nand3_1 | ff | fall | 1.08 to 1.20 V | 1.0826 V +/- 3.6 mV | -40 C worse below |
| a21oi_1 | ff | rise | 1.08 to 1.20 V | 1.0971 V +/- 2.7 mV | -40 C worse below |
| a21oi_1 | ff | rise | 1.50 to 1.65 V | 1.5835 V +/- 5.5 mV | 125 C worse below |
| a21oi_1 | ff | fall | none | none | no sign change from 0.90 to 1.65 V, g = +38.4 ps and +1.2 ps |

### Spline against direct runs

| process | points | median \|error\| | worst error | misses |
|---|---|---|---|---|
| tt | 10 | 0.0158% | -0.0456% (nand3_1 1.08 V rise at 85 C) | 0 |
| ff | 10 | 0.0342% | -0.1320% (a21oi_1 1.20 V rise at 122.5 C) | 1 |

- a21oi_1 ff 1.20 V rise misses by -0.1320% at 122.5 C
