| cell | process | supply | rise launch | worse end | fall launch | worse end |
|---|---|---|---|---|---|---|
| `sg13g2_nand3_1` | tt | 1.08 V | minimum at 43 C | -40 C (+1.19%) | falls to 125 C | -40 C (+2.70%) |
| `sg13g2_nand3_1` | tt | 1.20 V | no inversion | 125 C (-5.32%) | no inversion | 125 C (-3.94%) |
