# Unseen points on the default study

Commands `rovit characterize study/default.toml`, `rovit check-unseen study/default.toml` (seed 1) and `rovit check-map study/default.toml`, run at commit 679d0a4 on 2026-12-19.

The default study writes 30 libraries: the four built cells at the kit's six process and supply pairs and at -40, 0, 25, 85 and 125 C. The grid of each cell was refined once, at `ss_1p08V_m40C`, and used at all 30 corner points. Every one of the 19 timing groups of every library was run directly in ngspice at four points drawn strictly inside grid cells and compared with OpenSTA's interpolated delay and slew. The bound is 5% or 2 ps, whichever is larger.

All 570 timing groups passed, and Yosys mapped `tests/cases/map_small.v` onto all 30 libraries. The table gives, per library, the comparison that came nearest to the bound.

| library | worst error | timing group and table | point |
|---|---|---|---|
| `tt_1p20V_m40C` | +4.35% (+1.19 ps) | `sg13g2_nand3_1/A/B&C` rise_transition | 39.5 ps, 3.72 fF |
| `tt_1p20V_0C` | -1.71% (-5.23 ps) | `sg13g2_nand3_1/A/default` cell_rise | 1619.7 ps, 10.96 fF |
| `tt_1p20V_25C` | +1.46% (+0.75 ps) | `sg13g2_a21oi_1/B1/A1&!A2` fall_transition | 84.0 ps, 11.56 fF |
| `tt_1p20V_85C` | -1.43% (-11.10 ps) | `sg13g2_nand3_1/B/default` cell_rise | 1586.4 ps, 78.85 fF |
| `tt_1p20V_125C` | +5.03% (+1.22 ps) | `sg13g2_nand3_1/A/B&C` rise_transition | 27.7 ps, 2.34 fF |
| `ss_1p08V_m40C` | +1.13% (+0.58 ps) | `sg13g2_a21oi_1/B1/!A1&A2` fall_transition | 80.6 ps, 8.83 fF |
| `ss_1p08V_0C` | +1.85% (+0.95 ps) | `sg13g2_nand3_1/A/B&C` rise_transition | 126.2 ps, 3.57 fF |
| `ss_1p08V_25C` | -1.25% (-11.43 ps) | `sg13g2_nand2_1/A/default` cell_rise | 1464.9 ps, 51.67 fF |
| `ss_1p08V_85C` | +1.43% (+1.12 ps) | `sg13g2_a21oi_1/B1/!A1&!A2` fall_transition | 187.4 ps, 10.56 fF |
| `ss_1p08V_125C` | -1.28% (-6.67 ps) | `sg13g2_inv_1/A/default` cell_rise | 2367.0 ps, 12.99 fF |
| `ff_1p32V_m40C` | +4.12% (+0.85 ps) | `sg13g2_nand3_1/C/A&B` rise_transition | 26.8 ps, 2.35 fF |
| `ff_1p32V_0C` | -1.60% (-1.45 ps) | `sg13g2_nand2_1/A/B` cell_rise | 126.9 ps, 18.70 fF |
| `ff_1p32V_25C` | -1.39% (-2.79 ps) | `sg13g2_nand2_1/B/A` cell_rise | 1485.1 ps, 12.07 fF |
| `ff_1p32V_85C` | -1.87% (-1.77 ps) | `sg13g2_nand3_1/A/B&C` cell_rise | 1544.9 ps, 7.18 fF |
| `ff_1p32V_125C` | -3.69% (-1.36 ps) | `sg13g2_nand3_1/A/default` cell_rise | 1802.4 ps, 5.03 fF |
| `tt_1p50V_m40C` | -1.85% (-1.51 ps) | `sg13g2_nand3_1/A/default` cell_rise | 151.1 ps, 12.08 fF |
| `tt_1p50V_0C` | +4.02% (+1.23 ps) | `sg13g2_nand3_1/B/default` rise_transition | 33.7 ps, 6.01 fF |
| `tt_1p50V_25C` | -1.41% (-2.15 ps) | `sg13g2_nand3_1/A/default` cell_rise | 1043.8 ps, 10.78 fF |
| `tt_1p50V_85C` | -1.41% (-1.59 ps) | `sg13g2_a21oi_1/B1/default` cell_fall | 439.1 ps, 12.76 fF |
| `tt_1p50V_125C` | +3.79% (+1.22 ps) | `sg13g2_nand3_1/B/default` rise_transition | 31.5 ps, 5.22 fF |
| `ss_1p35V_m40C` | -1.43% (-1.25 ps) | `sg13g2_nand3_1/C/default` cell_rise | 132.8 ps, 4.81 fF |
| `ss_1p35V_0C` | +1.96% (+0.58 ps) | `sg13g2_nand3_1/A/B&C` rise_transition | 51.4 ps, 3.49 fF |
| `ss_1p35V_25C` | +1.23% (+11.07 ps) | `sg13g2_a21oi_1/B1/A1&!A2` fall_transition | 1649.7 ps, 255.62 fF |
| `ss_1p35V_85C` | +2.84% (+0.58 ps) | `sg13g2_nand2_1/A/default` rise_transition | 24.6 ps, 2.28 fF |
| `ss_1p35V_125C` | +1.39% (+0.75 ps) | `sg13g2_nand3_1/A/default` rise_transition | 43.6 ps, 9.06 fF |
| `ff_1p65V_m40C` | -3.38% (-2.34 ps) | `sg13g2_nand3_1/A/B&C` cell_rise | 2114.0 ps, 11.15 fF |
| `ff_1p65V_0C` | -4.19% (-0.94 ps) | `sg13g2_nand3_1/B/A&C` cell_rise | 31.8 ps, 2.07 fF |
| `ff_1p65V_25C` | -3.48% (-0.93 ps) | `sg13g2_nand3_1/B/default` cell_rise | 36.4 ps, 3.79 fF |
| `ff_1p65V_85C` | -2.43% (-0.71 ps) | `sg13g2_nand3_1/B/default` cell_rise | 46.2 ps, 3.66 fF |
| `ff_1p65V_125C` | -4.31% (-1.01 ps) | `sg13g2_nand3_1/A/default` cell_rise | 1852.7 ps, 6.01 fF |

Seeds 2 and 3, drawn as a score at the same commit, gave the same outcome:

- seed 2: unseen points: 570 arcs at 4 points each, bound 5% or 2 ps: 0 missed, 0 listed misses
- seed 3: unseen points: 570 arcs at 4 points each, bound 5% or 2 ps: 0 missed, 0 listed misses

An earlier run of the same three commands, made from a working tree between commits 4dbf453 and 4cb1cfb in which the group without `when` still took the slew of the side state with the greatest delay, missed on `sg13g2_a21oi_1` pin B1 at `tt_1p20V_85C` (-6.65%), `ff_1p65V_m40C` (-7.17%) and `ff_1p65V_125C` (+6.23%), all in `fall_transition`, because the slew table jumped where two side states' delays crossed.
