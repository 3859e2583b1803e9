### Worse end by corner and supply

| process | supply | worse at -40 C | worse at 125 C | tie | cells agree |
|---|---|---|---|---|---|
| tt | 1.08 V | nand3_1 rise (+1.19%), nand3_1 fall (+2.70%) | none | none | yes |

### Inversion points

| process | supply | interior minimum (span) | falls to 125 C | no inversion |
|---|---|---|---|---|
| tt | 1.08 V | nand3_1 rise at 43 C (22 to 67 C) | 1 | 0 |

### Inversion voltage

| cell | process | edge | bracket | inversion voltage | sign change |
|---|---|---|---|---|---|
| nand3_1 | tt | rise | 1.08 to 1.20 V | 1.1019 V +/- 2.0 mV | -40 C worse below |
| nand3_1 | tt | fall | 1.08 to 1.20 V | 1.1352 V +/- 1.8 mV | -40 C worse below |

### Spline against direct runs

| process | points | median \|error\| | worst error | misses |
|---|---|---|---|---|
| tt | 10 | 0.0750% | +0.1001% (nand3_1 1.08 V rise at -35 C) | 2 |

- nand3_1 tt 1.08 V rise misses by +0.1001% at -35 C and -0.1001% at 5 C
