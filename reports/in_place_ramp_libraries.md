# In-place checks on the ramp-built CI libraries

Run on 2026-12-20 at commit 36d1216 with two workers:

    rovit check-pin-in-place study/ci.toml -j2
    rovit check-arcs-in-place study/ci.toml -j2
    rovit check-maxcap study/ci.toml -j2
    rovit arc-in-place study/ci.toml -j2 --corner tt_1p20V_25C --cell sg13g2_nand3_1 --driver-load 0.04 --load 0.0234

The libraries are the six CI libraries that `rovit characterize study/ci.toml` wrote at 55d36b2, with straight-ramp input edges, pin capacitance integrated to the settled output and `max_capacitance` at the top of the load index. That characterisation writes no `pin_capacitance.csv` yet, so we derived each file by hand from the library: one row per built cell and edge of its in-place pin, holding the written `rise_capacitance` or `fall_capacitance`, the pin's only side state, and four times the pin's `capacitance` as the output load. All three checks fail on these libraries, as expected, and the figures below record by how much.

## Summary

| corner point | pin capacitance in place | arcs in place, misses of 16 | worst arc delay | worst arc transition |
|---|---|---|---|---|
| `tt_1p20V_25C` | +10.63 to +12.80% | 8 (all at the middle slew) | -9.55%, a21oi A1 rise | -16.63%, inv A rise |
| `ss_1p08V_125C` | +9.60 to +12.09% | 7 (all at the middle slew) | -10.21%, inv A rise | -19.57%, inv A rise |
| `ff_1p32V_m40C` | +11.54 to +13.68% | 7 (all at the middle slew) | -6.71%, a21oi A1 rise | -13.05%, a21oi A1 rise |
| `ss_1p08V_m40C` | +8.30 to +11.08% | 12 (4 at the slowest slew) | -12.84%, inv A rise | -22.53%, inv A rise |
| `ff_1p32V_125C` | +12.41 to +14.67% | 5 (all at the middle slew) | -6.57%, a21oi A1 rise | -10.65%, a21oi A1 rise |
| `ss_1p08V_25C` | +8.81 to +11.34% | 10 (2 at the slowest slew) | -11.65%, inv A rise | -21.52%, inv A rise |

- Every one of the 48 pin edges misses the 3% bound. The written capacitance always makes the driver slower than the real pin does, because it holds the Miller charge that flows after the input edge.
- 49 of the 96 in-place arcs miss 5% or 2 ps. OpenSTA reads delay and transition fast at the middle slew at every corner point, which is the straight-ramp error of the issue. At the slowest slew the misses are transitions at the two cold and warm slow corners.
- At `ss_1p08V_m40C`, `sg13g2_nand3_1` at its written `max_capacitance` of 0.3 pF and the slowest slew of 2.5074 ns reaches a fall transition of 3.726 ns (A, B and C alike, input rising), +48.59% over `max_transition` (bound 2%). The rising transitions stay at 1.813 to 1.822 ns.
- Every driver load search ended within 2% of its slew in two rounds. The driver loads ran from 35.7 fF to 1.226 pF.
- The lumped run of the pin check agreed with the hand-written deck within 0.016% (rise, 27.48 ps) and 0.002% (fall, 27.90 ps).

## Record case of the issue

nand3 A driven by an `sg13g2_inv_1` with 40 fF beside the pin and 23.4 fF on Y at `tt_1p20V_25C`, against OpenSTA on that library at the measured pin slew:

| pin edge | pin slew | table | ngspice | OpenSTA | error |
|---|---|---|---|---|---|
| fall | 135.18 ps | `cell_rise` | 150.72 ps | 137.93 ps | -8.48% |
| fall | 135.18 ps | `rise_transition` | 124.63 ps | 112.23 ps | -9.95% |
| rise | 179.16 ps | `cell_fall` | 256.42 ps | 234.91 ps | -8.39% |
| rise | 179.16 ps | `fall_transition` | 230.18 ps | 213.30 ps | -7.33% |

The issue read -8.7% and -10.0% for `cell_rise` and `rise_transition` in this case.

## Pin capacitance in place

Driver delay from 50% of the driver's input to 50% of the pin, into the real pin (side inputs tied, output loaded) and into the written capacitance.

| corner point | cell | pin | state | pin edge | written fF | output load fF | real pin ps | written value ps | error |
|---|---|---|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.7500 | 15.002 | 26.40 | 29.78 | +12.80% |
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.7509 | 15.002 | 26.61 | 29.91 | +12.39% |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.5688 | 14.275 | 26.42 | 29.23 | +10.63% |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.5687 | 14.275 | 26.60 | 29.43 | +10.65% |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | all | rise | 3.7455 | 14.992 | 26.53 | 29.76 | +12.20% |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | all | fall | 3.7507 | 14.992 | 26.79 | 29.91 | +11.64% |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.7496 | 15.001 | 26.44 | 29.78 | +12.60% |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.7508 | 15.001 | 26.67 | 29.91 | +12.15% |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.5557 | 14.226 | 41.71 | 46.64 | +11.81% |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.5573 | 14.226 | 42.28 | 47.39 | +12.09% |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.3687 | 13.476 | 41.74 | 45.75 | +9.60% |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.3692 | 13.476 | 42.25 | 46.58 | +10.24% |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | all | rise | 3.5548 | 14.223 | 41.86 | 46.63 | +11.39% |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | all | fall | 3.5567 | 14.223 | 42.52 | 47.38 | +11.45% |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.5559 | 14.227 | 41.76 | 46.64 | +11.67% |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.5575 | 14.227 | 42.36 | 47.39 | +11.88% |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.9549 | 15.821 | 17.32 | 19.69 | +13.68% |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.9554 | 15.821 | 17.60 | 19.93 | +13.24% |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.7884 | 15.150 | 17.35 | 19.37 | +11.65% |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.7864 | 15.150 | 17.60 | 19.63 | +11.54% |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | all | rise | 3.9551 | 15.820 | 17.45 | 19.69 | +12.86% |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | all | fall | 3.9551 | 15.820 | 17.74 | 19.92 | +12.31% |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.9547 | 15.821 | 17.37 | 19.69 | +13.38% |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.9556 | 15.821 | 17.64 | 19.93 | +12.97% |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.5608 | 14.253 | 41.84 | 46.38 | +10.84% |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.5655 | 14.253 | 43.20 | 47.98 | +11.08% |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.3280 | 13.319 | 41.86 | 45.33 | +8.30% |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.3313 | 13.319 | 43.16 | 47.05 | +9.01% |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | all | rise | 3.5590 | 14.246 | 41.92 | 46.37 | +10.61% |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | all | fall | 3.5639 | 14.246 | 43.39 | 47.98 | +10.58% |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.5606 | 14.252 | 41.88 | 46.37 | +10.73% |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.5653 | 14.252 | 43.27 | 47.98 | +10.89% |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.9272 | 15.709 | 18.80 | 21.56 | +14.67% |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.9272 | 15.709 | 19.27 | 21.99 | +14.15% |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.7939 | 15.168 | 18.83 | 21.26 | +12.91% |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.7902 | 15.168 | 19.31 | 21.70 | +12.41% |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | all | rise | 3.9269 | 15.710 | 19.01 | 21.56 | +13.42% |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | all | fall | 3.9279 | 15.710 | 19.44 | 21.99 | +13.13% |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.9274 | 15.710 | 18.86 | 21.56 | +14.33% |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.9276 | 15.710 | 19.31 | 21.99 | +13.88% |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | B_1_C_1 | rise | 3.5513 | 14.213 | 42.22 | 46.97 | +11.27% |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | B_1_C_1 | fall | 3.5550 | 14.213 | 42.73 | 47.57 | +11.34% |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | rise | 3.3350 | 13.346 | 42.24 | 45.96 | +8.81% |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | A2_1_B1_0 | fall | 3.3379 | 13.346 | 42.68 | 46.69 | +9.39% |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | all | rise | 3.5503 | 14.209 | 42.31 | 46.97 | +11.00% |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | all | fall | 3.5539 | 14.209 | 42.93 | 47.57 | +10.80% |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | B_1 | rise | 3.5514 | 14.213 | 42.26 | 46.97 | +11.16% |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | B_1 | fall | 3.5551 | 14.213 | 42.80 | 47.57 | +11.15% |

## Arcs in place

The pin slew is the measured 20-80% time at the pin, which OpenSTA was given. The load on the output is the middle of the group's `index_2`: 23.4 fF for nand3 and inv, 31.2 fF for a21oi and 15.7 fF for nand2. Errors are OpenSTA against ngspice.

| corner point | cell | pin | input edge | slew | pin slew ns | driver load fF | delay ngspice ps | delay error | transition ngspice ps | transition error | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5081 | 620.9 | 714.3 | +0.60% (+4.3 ps) | 603.2 | -1.42% (-8.5 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 77.4 | 313.8 | -7.41% (-23.2 ps) | 260.7 | -11.96% (-31.2 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5074 | 837.7 | 510.3 | +0.42% (+2.1 ps) | 522.5 | +0.52% (+2.7 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_nand3_1` | A | fall | middle | 0.3294 | 105.1 | 220.7 | -3.47% (-7.7 ps) | 170.9 | -10.50% (-17.9 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5079 | 621.2 | 747.6 | +0.33% (+2.5 ps) | 615.6 | -1.68% (-10.4 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 58.0 | 284.6 | -9.55% (-27.2 ps) | 229.1 | -12.59% (-28.8 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5074 | 837.9 | 707.4 | +0.02% (+0.2 ps) | 600.2 | -0.35% (-2.1 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 78.8 | 313.8 | -5.33% (-16.7 ps) | 284.5 | -3.59% (-10.2 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | rise | slowest | 2.5072 | 620.8 | 518.9 | +1.18% (+6.1 ps) | 459.8 | +0.36% (+1.7 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | rise | middle | 0.2517 | 57.5 | 179.3 | -5.81% (-10.4 ps) | 127.4 | -16.63% (-21.2 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | fall | slowest | 2.5074 | 837.7 | 502.1 | +0.57% (+2.8 ps) | 497.5 | +0.36% (+1.8 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_inv_1` | A | fall | middle | 0.2517 | 79.0 | 188.8 | -4.49% (-8.5 ps) | 147.1 | -12.24% (-18.0 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5072 | 620.8 | 510.2 | +1.27% (+6.5 ps) | 456.0 | +0.36% (+1.6 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | rise | middle | 0.3294 | 76.9 | 213.3 | -3.91% (-8.3 ps) | 161.2 | -11.34% (-18.3 ps) | miss |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5074 | 837.8 | 403.6 | +0.57% (+2.3 ps) | 442.6 | +1.03% (+4.6 ps) | pass |
| `tt_1p20V_25C` | `sg13g2_nand2_1` | A | fall | middle | 0.3294 | 104.8 | 179.8 | -2.00% (-3.6 ps) | 139.9 | -6.77% (-9.5 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5083 | 399.8 | 987.0 | -0.54% (-5.4 ps) | 798.3 | -3.98% (-31.7 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 48.6 | 441.7 | -8.40% (-37.1 ps) | 385.0 | -8.17% (-31.5 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5075 | 502.5 | 748.3 | -0.04% (-0.3 ps) | 648.0 | -1.19% (-7.7 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_nand3_1` | A | fall | middle | 0.3294 | 61.5 | 294.3 | -6.73% (-19.8 ps) | 219.7 | -13.62% (-29.9 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5079 | 400.1 | 1036.7 | -0.95% (-9.8 ps) | 796.1 | -4.86% (-38.7 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 36.0 | 399.4 | -9.10% (-36.3 ps) | 342.1 | -6.84% (-23.4 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5565 | 512.9 | 1022.8 | -0.90% (-9.2 ps) | 774.4 | -1.82% (-14.1 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 45.4 | 452.3 | -4.79% (-21.6 ps) | 427.5 | -1.36% (-5.8 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | rise | slowest | 2.5080 | 399.5 | 730.4 | +0.34% (+2.5 ps) | 586.2 | -1.93% (-11.3 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | rise | middle | 0.2517 | 35.7 | 241.9 | -10.21% (-24.7 ps) | 172.1 | -19.57% (-33.7 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | fall | slowest | 2.5075 | 502.5 | 725.7 | +0.06% (+0.4 ps) | 625.3 | -1.10% (-6.9 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_inv_1` | A | fall | middle | 0.2517 | 45.8 | 250.8 | -8.04% (-20.2 ps) | 192.6 | -12.92% (-24.9 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5082 | 399.6 | 712.0 | +0.47% (+3.3 ps) | 592.5 | -1.50% (-8.9 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | rise | middle | 0.3294 | 48.3 | 292.9 | -7.35% (-21.5 ps) | 220.3 | -15.26% (-33.6 ps) | miss |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5075 | 502.5 | 601.3 | +0.25% (+1.5 ps) | 554.9 | -0.28% (-1.6 ps) | pass |
| `ss_1p08V_125C` | `sg13g2_nand2_1` | A | fall | middle | 0.3294 | 61.3 | 242.1 | -4.40% (-10.7 ps) | 174.9 | -12.80% (-22.4 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5073 | 971.9 | 555.5 | +1.43% (+7.9 ps) | 485.1 | -0.13% (-0.6 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 123.1 | 238.6 | -4.31% (-10.3 ps) | 203.2 | -10.15% (-20.6 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5074 | 1225.6 | 306.4 | +0.26% (+0.8 ps) | 428.9 | +2.37% (+10.2 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_nand3_1` | A | fall | middle | 0.3294 | 155.4 | 158.3 | -1.52% (-2.4 ps) | 136.4 | -5.16% (-7.0 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5073 | 972.3 | 554.5 | +1.20% (+6.6 ps) | 503.3 | +0.32% (+1.6 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 92.9 | 216.7 | -6.71% (-14.5 ps) | 178.3 | -13.05% (-23.3 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5074 | 1225.7 | 461.9 | +0.77% (+3.5 ps) | 473.3 | +1.01% (+4.8 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 117.5 | 215.2 | -4.01% (-8.6 ps) | 195.6 | -5.33% (-10.4 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | rise | slowest | 2.5073 | 972.1 | 365.6 | +1.76% (+6.5 ps) | 376.8 | +2.02% (+7.6 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | rise | middle | 0.2518 | 92.0 | 134.5 | -2.70% (-3.6 ps) | 103.1 | -9.22% (-9.5 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | fall | slowest | 2.5074 | 1225.6 | 325.9 | +0.94% (+3.1 ps) | 395.7 | +1.86% (+7.3 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_inv_1` | A | fall | middle | 0.2517 | 117.4 | 137.4 | -2.12% (-2.9 ps) | 116.0 | -6.99% (-8.1 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5073 | 972.1 | 386.4 | +2.00% (+7.7 ps) | 374.3 | +1.56% (+5.8 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | rise | middle | 0.3295 | 122.3 | 160.5 | -1.61% (-2.6 ps) | 129.7 | -6.18% (-8.0 ps) | miss |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5074 | 1225.6 | 240.7 | +0.40% (+1.0 ps) | 360.9 | +2.68% (+9.7 ps) | pass |
| `ff_1p32V_m40C` | `sg13g2_nand2_1` | A | fall | middle | 0.3296 | 155.0 | 126.5 | -0.57% (-0.7 ps) | 112.4 | -2.76% (-3.1 ps) | pass |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5075 | 425.2 | 1238.4 | -2.11% (-26.1 ps) | 766.4 | -8.13% (-62.3 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 52.0 | 466.0 | -9.25% (-43.1 ps) | 360.1 | -8.01% (-28.8 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5073 | 542.8 | 1009.1 | -0.88% (-8.9 ps) | 616.2 | -4.05% (-25.0 ps) | pass |
| `ss_1p08V_m40C` | `sg13g2_nand3_1` | A | fall | middle | 0.3322 | 67.4 | 316.9 | -8.17% (-25.9 ps) | 202.3 | -15.13% (-30.6 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5076 | 425.4 | 1298.7 | -2.72% (-35.3 ps) | 745.6 | -9.65% (-72.0 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 38.6 | 412.3 | -9.98% (-41.1 ps) | 316.3 | -6.39% (-20.2 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5074 | 543.3 | 1321.7 | -2.78% (-36.8 ps) | 701.9 | -3.89% (-27.3 ps) | pass |
| `ss_1p08V_m40C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 49.4 | 472.0 | -5.68% (-26.8 ps) | 409.7 | -0.94% (-3.8 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | rise | slowest | 2.5086 | 424.6 | 1006.3 | -1.18% (-11.9 ps) | 568.2 | -6.69% (-38.0 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | rise | middle | 0.2517 | 38.4 | 262.7 | -12.84% (-33.7 ps) | 158.9 | -22.53% (-35.8 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | fall | slowest | 2.5073 | 542.7 | 982.9 | -0.79% (-7.8 ps) | 602.0 | -3.84% (-23.1 ps) | pass |
| `ss_1p08V_m40C` | `sg13g2_inv_1` | A | fall | middle | 0.2517 | 49.8 | 265.6 | -9.07% (-24.1 ps) | 177.3 | -13.51% (-23.9 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5088 | 424.6 | 968.1 | -0.79% (-7.6 ps) | 582.6 | -5.39% (-31.4 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | rise | middle | 0.3294 | 51.8 | 322.4 | -9.80% (-31.6 ps) | 204.2 | -18.12% (-37.0 ps) | miss |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5071 | 542.5 | 860.2 | -0.41% (-3.5 ps) | 542.1 | -2.81% (-15.2 ps) | pass |
| `ss_1p08V_m40C` | `sg13g2_nand2_1` | A | fall | middle | 0.3327 | 67.4 | 268.9 | -5.89% (-15.8 ps) | 160.6 | -15.88% (-25.5 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5074 | 856.1 | 601.9 | +1.44% (+8.7 ps) | 559.3 | -0.83% (-4.7 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 107.9 | 249.9 | -4.50% (-11.3 ps) | 236.8 | -8.78% (-20.8 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5073 | 984.4 | 215.2 | -2.06% (-4.4 ps) | 484.9 | +4.38% (+21.3 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_nand3_1` | A | fall | middle | 0.3296 | 123.8 | 148.0 | -1.58% (-2.3 ps) | 147.8 | -3.68% (-5.4 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5073 | 856.4 | 541.3 | +1.28% (+6.9 ps) | 592.2 | +0.94% (+5.6 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 81.2 | 224.7 | -6.57% (-14.8 ps) | 211.4 | -10.65% (-22.5 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5074 | 984.5 | 391.2 | +0.47% (+1.8 ps) | 540.5 | +2.14% (+11.6 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 93.5 | 211.0 | -3.26% (-6.9 ps) | 218.5 | -4.85% (-10.6 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | rise | slowest | 2.5073 | 856.3 | 315.4 | +1.73% (+5.5 ps) | 428.4 | +3.25% (+13.9 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | rise | middle | 0.2519 | 80.4 | 130.2 | -2.47% (-3.2 ps) | 116.5 | -7.39% (-8.6 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | fall | slowest | 2.5074 | 984.3 | 291.6 | +1.04% (+3.0 ps) | 432.7 | +2.75% (+11.9 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_inv_1` | A | fall | middle | 0.2518 | 93.3 | 131.7 | -2.01% (-2.6 ps) | 125.1 | -5.95% (-7.4 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5073 | 856.3 | 394.3 | +2.29% (+9.0 ps) | 434.9 | +1.73% (+7.5 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | rise | middle | 0.3296 | 107.2 | 161.3 | -1.72% (-2.8 ps) | 146.6 | -5.49% (-8.0 ps) | miss |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5074 | 984.4 | 177.4 | -1.16% (-2.1 ps) | 408.7 | +4.31% (+17.6 ps) | pass |
| `ff_1p32V_125C` | `sg13g2_nand2_1` | A | fall | middle | 0.3299 | 123.5 | 116.5 | -0.65% (-0.8 ps) | 120.7 | -1.55% (-1.9 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | rise | slowest | 2.5076 | 405.2 | 1120.8 | -1.32% (-14.9 ps) | 776.7 | -6.16% (-47.8 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | rise | middle | 0.3294 | 49.3 | 449.2 | -8.97% (-40.3 ps) | 360.0 | -8.46% (-30.5 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | fall | slowest | 2.5072 | 537.6 | 923.9 | -0.52% (-4.8 ps) | 640.7 | -2.98% (-19.1 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_nand3_1` | A | fall | middle | 0.3352 | 67.4 | 315.0 | -7.76% (-24.4 ps) | 212.5 | -14.34% (-30.5 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | rise | slowest | 2.5076 | 405.5 | 1182.5 | -1.86% (-22.0 ps) | 760.7 | -7.50% (-57.0 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | rise | middle | 0.2517 | 36.6 | 401.0 | -9.69% (-38.9 ps) | 318.0 | -6.86% (-21.8 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | fall | slowest | 2.5074 | 538.2 | 1228.0 | -2.33% (-28.6 ps) | 735.8 | -2.94% (-21.6 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_a21oi_1` | A1 | fall | middle | 0.2517 | 48.9 | 474.9 | -5.42% (-25.7 ps) | 425.7 | -0.97% (-4.1 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | rise | slowest | 2.5087 | 404.8 | 887.0 | -0.41% (-3.6 ps) | 577.5 | -4.48% (-25.9 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | rise | middle | 0.2517 | 36.4 | 252.4 | -11.65% (-29.4 ps) | 161.5 | -21.52% (-34.7 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | fall | slowest | 2.5072 | 537.5 | 896.8 | -0.43% (-3.9 ps) | 625.0 | -2.77% (-17.3 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_inv_1` | A | fall | middle | 0.2517 | 49.3 | 264.0 | -8.75% (-23.1 ps) | 185.7 | -13.03% (-24.2 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | rise | slowest | 2.5088 | 404.9 | 850.5 | -0.14% (-1.2 ps) | 589.6 | -3.46% (-20.4 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | rise | middle | 0.3294 | 49.1 | 307.3 | -8.70% (-26.7 ps) | 206.3 | -17.25% (-35.6 ps) | miss |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | fall | slowest | 2.5071 | 537.5 | 769.8 | -0.11% (-0.9 ps) | 560.6 | -1.78% (-10.0 ps) | pass |
| `ss_1p08V_25C` | `sg13g2_nand2_1` | A | fall | middle | 0.3358 | 67.4 | 264.6 | -5.41% (-14.3 ps) | 168.9 | -14.73% (-24.9 ps) | miss |
