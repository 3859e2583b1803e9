| corner point | cells written | left out |
|---|---|---|
| `tt_1p20V_25C` | 2: nand2_1, nand3_1 | inv_1 |
| `ss_1p08V_m40C` | 1: nand3_1 | nand2_1, inv_1 |
| `ff_1p32V_125C` | 2: nand2_1, nand3_1 | inv_1 |

4 cell and corner pairs left out of 9; 1 entry leaves out a pin or a timing group only
