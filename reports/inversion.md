# Temperature inversion in the default study

The figures below come from one run of `bash scripts/study.sh` on `study/default.toml` at commit d1ad1dd on 2026-12-20, on an eight-core machine of this kind. The run took 27 min 15 s and ended with exit status 0. Every chain deck ran in this run: 144 sweep decks, 360 bisection decks, 126 decks of direct runs against the spline and 72 decks of the direct check. The arc decks of the refinement and of the 30 libraries were read from the cache, which an earlier run of the same decks at 48d5c84 had filled, because no arc deck changed between the two commits. The tables were generated from that run by `python3 scripts/inversion_report.py build/study`, and the three figures by `plots/plot_study.py`.

The sweep covers the six study cells at tt, ss and ff, seven supplies from 0.90 to 1.65 V and 18 temperatures from -40 to 125 C, both launch edges, so 252 curves. Its consistency check passed: 4536 points lay within 0.11% of the quadratic through their neighbours (bound 0.3%), all 3024 corner pairs kept ss above tt above ff, and both benches agreed within 0.06% (bound 0.5%). The resolution was 0.100% for a21oi, o21ai and nand3 at every process, and up to 0.146% for mux2, 0.134% for xor2 and 0.130% for buf_8, at ff.

## Answer for SG13G2

- Every one of the 36 cell, process and edge combinations has exactly one inversion voltage between 0.90 and 1.65 V. Below it -40 C is the worse end, and above it 125 C is.
- The inversion voltages lie between 0.977 V (o21ai, falling launch, ff) and 1.185 V (xor2, rising launch, tt), with uncertainties of 0.8 to 3.7 mV. Most lie between 1.08 and 1.20 V.
- `sg13g2_o21ai_1` crosses lowest, at 0.977 to 1.043 V, so at 1.08 V it is already worse at 125 C (by 2.0 to 5.2%) while the other cells are still worse at -40 C at tt and ss. The rising launch of `sg13g2_xor2_1` crosses highest, at 1.165 to 1.185 V, and is still nearly tied at 1.20 V (0.6 to 1.7% worse at 125 C).
- At ff the crossings of six curves (the rising launches of nand3, mux2 and buf_8, both launches of o21ai, and the falling launch of mux2) lie below 1.08 V. At ff and 1.08 V the cells therefore disagree with no majority: a21oi (both launches), the rising launch of xor2 and the falling launches of nand3 and buf_8 are worse at -40 C; o21ai (both launches) and the rising launches of mux2, nand3 and buf_8 are worse at 125 C; the falling launches of mux2 and xor2 tie within the resolution.
- At tt and ss and 1.08 V, only o21ai is worse at 125 C. At 0.90 V every curve falls over the whole range, and from 1.20 V up no curve inverts.
- Interior minima appear only at 1.08 V: two curves at tt (mux2 rising at 78 C, nand3 rising at 43 C), one at ss (nand3 rising at 49 C) and seven at ff, between 2 and 49 C. Their spans within the resolution are 35 to 110 C wide, so the minimum temperature alone means little.

For sign-off in this kit, a path timed at 1.08 V or within a few tens of millivolts of it needs both -40 C and 125 C at every process corner. At 0.90 V the -40 C end alone covers every cell, and from 1.20 V up the 125 C end alone does.

## Checks of the figures

- The direct check ran one chain deck at -40 C and one at 125 C at each of the 36 reported voltages. |d(-40 C) - d(125 C)| was at most 0.005 ps there, against bounds of 0.44 to 1.98 ps (the resolution times the mean delay).
- Every bisection ran its ten steps, to a last bracket of 0.11 to 0.18 mV, so each uncertainty is the resolution over the slope of g.
- The spline was held against 1260 direct runs at -35, 5, 45, 85 and 122.5 C, temperatures that the sweep never ran, on every curve. The median |error| was 0.0018% and the worst +0.041% (xor2, ss, 0.90 V, falling launch, 45 C). No curve's spline missed by more than its resolution.

## Inversion voltage

| cell | process | edge | bracket | inversion voltage | sign change |
|---|---|---|---|---|---|
| a21oi_1 | ff | fall | 1.08 to 1.20 V | 1.0979 V +/- 2.7 mV | -40 C worse below |
| a21oi_1 | ff | rise | 1.08 to 1.20 V | 1.0926 V +/- 2.6 mV | -40 C worse below |
| a21oi_1 | ss | fall | 1.08 to 1.20 V | 1.0947 V +/- 2.3 mV | -40 C worse below |
| a21oi_1 | ss | rise | 1.08 to 1.20 V | 1.1111 V +/- 2.0 mV | -40 C worse below |
| a21oi_1 | tt | fall | 1.08 to 1.20 V | 1.1102 V +/- 2.3 mV | -40 C worse below |
| a21oi_1 | tt | rise | 1.08 to 1.20 V | 1.1223 V +/- 2.1 mV | -40 C worse below |
| buf_8 | ff | fall | 1.08 to 1.20 V | 1.1019 V +/- 3.4 mV | -40 C worse below |
| buf_8 | ff | rise | 0.90 to 1.08 V | 1.0775 V +/- 1.2 mV | -40 C worse below |
| buf_8 | ss | fall | 1.08 to 1.20 V | 1.1088 V +/- 2.1 mV | -40 C worse below |
| buf_8 | ss | rise | 1.08 to 1.20 V | 1.0952 V +/- 2.2 mV | -40 C worse below |
| buf_8 | tt | fall | 1.08 to 1.20 V | 1.1212 V +/- 2.3 mV | -40 C worse below |
| buf_8 | tt | rise | 1.08 to 1.20 V | 1.1042 V +/- 2.3 mV | -40 C worse below |
| mux2_1 | ff | fall | 0.90 to 1.08 V | 1.0774 V +/- 1.4 mV | -40 C worse below |
| mux2_1 | ff | rise | 0.90 to 1.08 V | 1.0628 V +/- 1.5 mV | -40 C worse below |
| mux2_1 | ss | fall | 1.08 to 1.20 V | 1.0963 V +/- 2.2 mV | -40 C worse below |
| mux2_1 | ss | rise | 1.08 to 1.20 V | 1.0868 V +/- 2.3 mV | -40 C worse below |
| mux2_1 | tt | fall | 1.08 to 1.20 V | 1.1036 V +/- 2.5 mV | -40 C worse below |
| mux2_1 | tt | rise | 1.08 to 1.20 V | 1.0920 V +/- 2.7 mV | -40 C worse below |
| nand3_1 | ff | fall | 1.08 to 1.20 V | 1.0953 V +/- 2.4 mV | -40 C worse below |
| nand3_1 | ff | rise | 0.90 to 1.08 V | 1.0545 V +/- 0.9 mV | -40 C worse below |
| nand3_1 | ss | fall | 1.08 to 1.20 V | 1.1107 V +/- 1.8 mV | -40 C worse below |
| nand3_1 | ss | rise | 1.08 to 1.20 V | 1.0966 V +/- 2.0 mV | -40 C worse below |
| nand3_1 | tt | fall | 1.08 to 1.20 V | 1.1229 V +/- 1.9 mV | -40 C worse below |
| nand3_1 | tt | rise | 1.08 to 1.20 V | 1.0984 V +/- 2.1 mV | -40 C worse below |
| o21ai_1 | ff | fall | 0.90 to 1.08 V | 0.9769 V +/- 1.7 mV | -40 C worse below |
| o21ai_1 | ff | rise | 0.90 to 1.08 V | 1.0202 V +/- 1.3 mV | -40 C worse below |
| o21ai_1 | ss | fall | 0.90 to 1.08 V | 0.9981 V +/- 1.1 mV | -40 C worse below |
| o21ai_1 | ss | rise | 0.90 to 1.08 V | 1.0345 V +/- 0.8 mV | -40 C worse below |
| o21ai_1 | tt | fall | 0.90 to 1.08 V | 0.9953 V +/- 1.3 mV | -40 C worse below |
| o21ai_1 | tt | rise | 0.90 to 1.08 V | 1.0432 V +/- 1.0 mV | -40 C worse below |
| xor2_1 | ff | fall | 1.08 to 1.20 V | 1.0801 V +/- 3.7 mV | -40 C worse below |
| xor2_1 | ff | rise | 1.08 to 1.20 V | 1.1762 V +/- 2.7 mV | -40 C worse below |
| xor2_1 | ss | fall | 1.08 to 1.20 V | 1.0887 V +/- 2.2 mV | -40 C worse below |
| xor2_1 | ss | rise | 1.08 to 1.20 V | 1.1647 V +/- 1.6 mV | -40 C worse below |
| xor2_1 | tt | fall | 1.08 to 1.20 V | 1.1014 V +/- 2.7 mV | -40 C worse below |
| xor2_1 | tt | rise | 1.08 to 1.20 V | 1.1853 V +/- 2.1 mV | -40 C worse below |

## Worse end by corner and supply

| process | supply | worse at -40 C | worse at 125 C | tie | cells agree |
|---|---|---|---|---|---|
| tt | 0.90 V | a21oi_1 rise (+18.54%), a21oi_1 fall (+17.18%), o21ai_1 rise (+11.44%), o21ai_1 fall (+7.84%), mux2_1 rise (+16.49%), mux2_1 fall (+17.26%), xor2_1 rise (+21.03%), xor2_1 fall (+17.82%), nand3_1 rise (+18.95%), nand3_1 fall (+20.94%), buf_8 rise (+18.03%), buf_8 fall (+18.20%) | none | none | yes |
| tt | 1.08 V | a21oi_1 rise (+2.37%), a21oi_1 fall (+1.65%), mux2_1 rise (+0.70%), mux2_1 fall (+1.36%), xor2_1 rise (+5.27%), xor2_1 fall (+1.26%), nand3_1 rise (+1.18%), nand3_1 fall (+2.70%), buf_8 rise (+1.45%), buf_8 fall (+2.28%) | o21ai_1 rise (-1.98%), o21ai_1 fall (-4.64%) | none | no: o21ai_1 rise, o21ai_1 fall |
| tt | 1.20 V | none | a21oi_1 rise (-3.53%), a21oi_1 fall (-3.94%), o21ai_1 rise (-6.88%), o21ai_1 fall (-9.14%), mux2_1 rise (-5.08%), mux2_1 fall (-4.53%), xor2_1 rise (-0.61%), xor2_1 fall (-4.63%), nand3_1 rise (-5.33%), nand3_1 fall (-3.93%), buf_8 rise (-4.61%), buf_8 fall (-3.55%) | none | yes |
| tt | 1.32 V | none | a21oi_1 rise (-7.58%), a21oi_1 fall (-7.75%), o21ai_1 rise (-10.30%), o21ai_1 fall (-12.17%), mux2_1 rise (-9.01%), mux2_1 fall (-8.58%), xor2_1 rise (-4.77%), xor2_1 fall (-8.57%), nand3_1 rise (-9.71%), nand3_1 fall (-8.44%), buf_8 rise (-8.66%), buf_8 fall (-7.53%) | none | yes |
| tt | 1.35 V | none | a21oi_1 rise (-8.40%), a21oi_1 fall (-8.52%), o21ai_1 rise (-11.00%), o21ai_1 fall (-12.78%), mux2_1 rise (-9.80%), mux2_1 fall (-9.40%), xor2_1 rise (-5.62%), xor2_1 fall (-9.36%), nand3_1 rise (-10.60%), nand3_1 fall (-9.33%), buf_8 rise (-9.47%), buf_8 fall (-8.34%) | none | yes |
| tt | 1.50 V | none | a21oi_1 rise (-11.72%), a21oi_1 fall (-11.63%), o21ai_1 rise (-13.91%), o21ai_1 fall (-15.26%), mux2_1 rise (-12.94%), mux2_1 fall (-12.68%), xor2_1 rise (-9.12%), xor2_1 fall (-12.51%), nand3_1 rise (-14.09%), nand3_1 fall (-12.87%), buf_8 rise (-12.62%), buf_8 fall (-11.53%) | none | yes |
| tt | 1.65 V | none | a21oi_1 rise (-14.15%), a21oi_1 fall (-13.91%), o21ai_1 rise (-16.05%), o21ai_1 fall (-17.04%), mux2_1 rise (-15.11%), mux2_1 fall (-15.00%), xor2_1 rise (-11.69%), xor2_1 fall (-14.77%), nand3_1 rise (-16.49%), nand3_1 fall (-15.29%), buf_8 rise (-14.80%), buf_8 fall (-13.80%) | none | yes |
| ss | 0.90 V | a21oi_1 rise (+21.55%), a21oi_1 fall (+19.73%), o21ai_1 rise (+13.16%), o21ai_1 fall (+9.70%), mux2_1 rise (+19.31%), mux2_1 fall (+20.00%), xor2_1 rise (+24.12%), xor2_1 fall (+20.25%), nand3_1 rise (+22.18%), nand3_1 fall (+23.38%), buf_8 rise (+20.78%), buf_8 fall (+20.97%) | none | none | yes |
| ss | 1.08 V | a21oi_1 rise (+2.01%), a21oi_1 fall (+0.94%), mux2_1 rise (+0.43%), mux2_1 fall (+1.07%), xor2_1 rise (+4.92%), xor2_1 fall (+0.58%), nand3_1 rise (+1.20%), nand3_1 fall (+2.18%), buf_8 rise (+1.03%), buf_8 fall (+1.85%) | o21ai_1 rise (-2.84%), o21ai_1 fall (-5.21%) | none | no: o21ai_1 rise, o21ai_1 fall |
| ss | 1.20 V | none | a21oi_1 rise (-4.55%), a21oi_1 fall (-5.30%), o21ai_1 rise (-8.15%), o21ai_1 fall (-10.17%), mux2_1 rise (-6.00%), mux2_1 fall (-5.38%), xor2_1 rise (-1.65%), xor2_1 fall (-5.84%), nand3_1 rise (-5.94%), nand3_1 fall (-5.02%), buf_8 rise (-5.62%), buf_8 fall (-4.65%) | none | yes |
| ss | 1.32 V | none | a21oi_1 rise (-8.84%), a21oi_1 fall (-9.30%), o21ai_1 rise (-11.56%), o21ai_1 fall (-13.37%), mux2_1 rise (-10.24%), mux2_1 fall (-9.63%), xor2_1 rise (-6.06%), xor2_1 fall (-9.89%), nand3_1 rise (-10.60%), nand3_1 fall (-9.72%), buf_8 rise (-9.87%), buf_8 fall (-8.91%) | none | yes |
| ss | 1.35 V | none | a21oi_1 rise (-9.67%), a21oi_1 fall (-10.09%), o21ai_1 rise (-12.24%), o21ai_1 fall (-13.98%), mux2_1 rise (-11.06%), mux2_1 fall (-10.47%), xor2_1 rise (-6.95%), xor2_1 fall (-10.67%), nand3_1 rise (-11.51%), nand3_1 fall (-10.64%), buf_8 rise (-10.70%), buf_8 fall (-9.74%) | none | yes |
| ss | 1.50 V | none | a21oi_1 rise (-13.01%), a21oi_1 fall (-13.17%), o21ai_1 rise (-14.95%), o21ai_1 fall (-16.37%), mux2_1 rise (-14.32%), mux2_1 fall (-13.79%), xor2_1 rise (-10.58%), xor2_1 fall (-13.67%), nand3_1 rise (-15.05%), nand3_1 fall (-14.21%), buf_8 rise (-13.90%), buf_8 fall (-13.02%) | none | yes |
| ss | 1.65 V | none | a21oi_1 rise (-15.39%), a21oi_1 fall (-15.33%), o21ai_1 rise (-16.94%), o21ai_1 fall (-18.02%), mux2_1 rise (-16.55%), mux2_1 fall (-16.07%), xor2_1 rise (-13.24%), xor2_1 fall (-15.74%), nand3_1 rise (-17.44%), nand3_1 fall (-16.62%), buf_8 rise (-16.02%), buf_8 fall (-15.28%) | none | yes |
| ff | 0.90 V | a21oi_1 rise (+13.99%), a21oi_1 fall (+13.77%), o21ai_1 rise (+8.43%), o21ai_1 fall (+5.40%), mux2_1 rise (+12.08%), mux2_1 fall (+13.22%), xor2_1 rise (+17.82%), xor2_1 fall (+13.72%), nand3_1 rise (+12.90%), nand3_1 fall (+15.76%), buf_8 rise (+13.55%), buf_8 fall (+14.30%) | none | none | yes |
| ff | 1.08 V | a21oi_1 rise (+0.64%), a21oi_1 fall (+0.86%), xor2_1 rise (+4.43%), nand3_1 fall (+0.87%), buf_8 fall (+1.08%) | o21ai_1 rise (-3.00%), o21ai_1 fall (-5.11%), mux2_1 rise (-0.90%), nand3_1 rise (-1.48%), buf_8 rise (-0.13%) | mux2_1 fall (-0.14%), xor2_1 fall (+0.01%) | no, no majority end |
| ff | 1.20 V | none | a21oi_1 rise (-4.57%), a21oi_1 fall (-4.13%), o21ai_1 rise (-7.57%), o21ai_1 fall (-9.17%), mux2_1 rise (-5.93%), mux2_1 fall (-5.37%), xor2_1 rise (-0.92%), xor2_1 fall (-5.23%), nand3_1 rise (-7.05%), nand3_1 fall (-4.87%), buf_8 rise (-5.38%), buf_8 fall (-4.05%) | none | yes |
| ff | 1.32 V | none | a21oi_1 rise (-8.31%), a21oi_1 fall (-7.71%), o21ai_1 rise (-10.88%), o21ai_1 fall (-12.09%), mux2_1 rise (-9.43%), mux2_1 fall (-9.06%), xor2_1 rise (-4.81%), xor2_1 fall (-8.92%), nand3_1 rise (-10.90%), nand3_1 fall (-8.83%), buf_8 rise (-9.01%), buf_8 fall (-7.67%) | none | yes |
| ff | 1.35 V | none | a21oi_1 rise (-9.07%), a21oi_1 fall (-8.44%), o21ai_1 rise (-11.58%), o21ai_1 fall (-12.70%), mux2_1 rise (-10.14%), mux2_1 fall (-9.82%), xor2_1 rise (-5.61%), xor2_1 fall (-9.68%), nand3_1 rise (-11.67%), nand3_1 fall (-9.63%), buf_8 rise (-9.75%), buf_8 fall (-8.41%) | none | yes |
| ff | 1.50 V | none | a21oi_1 rise (-12.22%), a21oi_1 fall (-11.44%), o21ai_1 rise (-14.43%), o21ai_1 fall (-15.16%), mux2_1 rise (-13.00%), mux2_1 fall (-12.87%), xor2_1 rise (-8.92%), xor2_1 fall (-12.76%), nand3_1 rise (-14.80%), nand3_1 fall (-12.78%), buf_8 rise (-12.65%), buf_8 fall (-11.39%) | none | yes |
| ff | 1.65 V | none | a21oi_1 rise (-14.50%), a21oi_1 fall (-13.65%), o21ai_1 rise (-16.54%), o21ai_1 fall (-16.97%), mux2_1 rise (-15.04%), mux2_1 fall (-15.06%), xor2_1 rise (-11.33%), xor2_1 fall (-15.01%), nand3_1 rise (-16.98%), nand3_1 fall (-14.93%), buf_8 rise (-14.71%), buf_8 fall (-13.54%) | none | yes |

## Inversion points

| process | supply | interior minimum (span) | falls to 125 C | no inversion |
|---|---|---|---|---|
| tt | 0.90 V | none | 12 | 0 |
| tt | 1.08 V | mux2_1 rise at 78 C (15 to 125 C), nand3_1 rise at 43 C (21 to 67 C) | 8 | 2 |
| tt | 1.20 V | none | 0 | 12 |
| tt | 1.32 V | none | 0 | 12 |
| tt | 1.35 V | none | 0 | 12 |
| tt | 1.50 V | none | 0 | 12 |
| tt | 1.65 V | none | 0 | 12 |
| ss | 0.90 V | none | 12 | 0 |
| ss | 1.08 V | nand3_1 rise at 49 C (22 to 83 C) | 9 | 2 |
| ss | 1.20 V | none | 0 | 12 |
| ss | 1.32 V | none | 0 | 12 |
| ss | 1.35 V | none | 0 | 12 |
| ss | 1.50 V | none | 0 | 12 |
| ss | 1.65 V | none | 0 | 12 |
| ff | 0.90 V | none | 12 | 0 |
| ff | 1.08 V | a21oi_1 rise at 49 C (15 to 91 C), mux2_1 rise at 2 C (-26 to 36 C), mux2_1 fall at 17 C (-17 to 61 C), xor2_1 fall at 17 C (-11 to 53 C), nand3_1 rise at 13 C (-4 to 31 C), nand3_1 fall at 36 C (13 to 65 C), buf_8 rise at 20 C (-8 to 53 C) | 3 | 2 |
| ff | 1.20 V | none | 0 | 12 |
| ff | 1.32 V | none | 0 | 12 |
| ff | 1.35 V | none | 0 | 12 |
| ff | 1.50 V | none | 0 | 12 |
| ff | 1.65 V | none | 0 | 12 |

## Spline against direct runs

| process | points | median \|error\| | worst error | misses |
|---|---|---|---|---|
| tt | 420 | 0.0015% | +0.0305% (xor2_1 0.90 V fall at -35 C) | 0 |
| ss | 420 | 0.0020% | +0.0408% (xor2_1 0.90 V fall at 45 C) | 0 |
| ff | 420 | 0.0019% | +0.0263% (xor2_1 0.90 V fall at 85 C) | 0 |

No curve misses by more than the resolution.

## Figures

The U curves of nand3 at ff, with the inversion points marked. At 1.08 V both launches have an interior minimum, the rising one at 13 C and the falling one at 36 C.

![U curves of sg13g2_nand3_1 at ff](inversion_u_nand3_ff.png)

g(V) of o21ai, the cell that crosses lowest, with its six inversion voltages.

![g(V) of sg13g2_o21ai_1](inversion_g_o21ai.png)

The spline errors at ss. The dashed lines mark the largest resolution of the process (buf_8's 0.104%).

![spline errors at ss](inversion_error_ss.png)
