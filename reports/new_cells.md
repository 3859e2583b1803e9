# The four remaining study cells on a cut-down CI study

`sg13g2_o21ai_1`, `sg13g2_mux2_1`, `sg13g2_xor2_1` and `sg13g2_buf_8` were refined, characterised and put through every own check on a copy of `study/ci.toml` that was kept out of the repository, in the build folder `build/newcells`. The copy differs from `study/ci.toml` in three ways:

- every one of the eight cells is characterised, with the `[[cell]]` entries of `study/default.toml` for the three cells that `study/ci.toml` does not hold,
- its corner points are `tt_1p20V_25C` and `ss_1p08V_m40C` only,
- its committed grids are written to `build/newcells/grids.toml`.

The other four cells stay in, because the chain bench and the pin capacitance bench need `sg13g2_nand3_1`, the waveform point-density check drives `sg13g2_inv_1`, and the mapping needs a library with all eight cells. Every ngspice run used three workers on a machine shared with other runs.

| step | command | program | wall time |
|---|---|---|---|
| refinement at `ss_1p08V_m40C` | `rovit refine build/newcells/study.toml -j 3 --build build/newcells` | 94f1996 | 34 min |
| characterisation | `rovit characterize build/newcells/study.toml -j 3 --build build/newcells` | dcc3f03 | 15 min |
| mapping, chain timing, arcs in place, pin capacitance in place, unseen points | `rovit check-map`, `check-chain`, `check-arcs-in-place`, `check-pin-in-place`, `check-unseen` | dcc3f03 | 2 s to 4 min each |
| `max_capacitance` of each cell | `rovit check-maxcap` on five copies that differ only in `max_cap_cell` | b175294 | 2 s each |

The arc decks did not change between these programs, and `rovit characterize` accepted the grids with the digest recorded by the refinement.

## Refinement

Every cell met the bound of 2.5% or 1 ps. `sg13g2_buf_8` starts from the kit's index (seven slews to 2.5074 ns, loads from 0.001 to 2.4 pF, with 4 and 8 fF added) and needed two passes. They inserted 52.8 and 97.6 fF between 8 and 187.2 fF, and six slews, up to 0.79635 ns. Its grid keeps 2.4 pF as the top load. No cell needed more than the study's four passes, and no arc deck needed a longer window, so no study setting was added for the buffer.

| cell | passes | grid | worst midpoint miss | share of the bound |
|---|---|---|---|---|
| `sg13g2_o21ai_1` | 1 | 11x11 | +2.88%, B1 with A1=1 A2=0, `rise_transition`, 0.0381 ns, 1 fF | 0.88 |
| `sg13g2_mux2_1` | 1 | 9x11 | +1.91%, S with A0=1 A1=0, `fall_transition`, 2.1963 ns, 1.75 fF | 0.71 |
| `sg13g2_xor2_1` | 1 | 11x10 | +2.41%, B without `when`, `cell_fall`, 1.8852 ns, 6 fF | 0.96 |
| `sg13g2_buf_8` | 2 | 13x11 | +1.80%, A, `rise_transition`, 0.21285 ns, 30.4 fF | 0.72 |

The unit test `BufferGrid.ArcDeckWindowsCoverTheSlowestTransitionAt2p4pF` runs the buffer's arc deck at 2.5074 ns into 2.4 pF at `ss_1p08V_m40C` in its first windows, where the output settles with transitions of 1.760 ns (rise) and 1.389 ns (fall).

## Libraries

| cell | `max_capacitance`, `tt_1p20V_25C` | `max_capacitance`, `ss_1p08V_m40C` | chain pin capacitance, rise and fall, `tt_1p20V_25C` |
|---|---|---|---|
| `sg13g2_o21ai_1` | 0.2304 pF | 0.169396 pF | A1: 3.0067 and 2.8506 fF |
| `sg13g2_mux2_1` | 0.3 pF (top of the index) | 0.3 pF (top of the index) | A0: 2.3336 and 2.3096 fF |
| `sg13g2_xor2_1` | 0.286797 pF | 0.195141 pF | A: 4.9052 and 4.7925 fF |
| `sg13g2_buf_8` | 2.4 pF (top of the index) | 2.4 pF (top of the index) | A: 7.0138 and 6.8143 fF |

The written points of the driver waveforms moved an `sg13g2_inv_1` delay by at most 0.0086% at `tt_1p20V_25C` and 0.0285% at `ss_1p08V_m40C` (bound 0.1%).

## Own checks

| check | result on the two libraries | misses |
|---|---|---|
| unseen points (seed 1) | 86 timing groups, 0 missed | none |
| arcs in place | 64 arcs, worst `sg13g2_mux2_1` A0 input fall at `ss_1p08V_m40C`, slowest slew, delay -2.53% (-25.6 ps) | none |
| pin capacitance in place | 32 pin edges, benches within 0.016% and 0.010% | 3 pin slews at `tt_1p20V_25C` |
| chain timing | 24 launch edges, chain bench within 0.67% | `sg13g2_xor2_1` falling launch at `ss_1p08V_m40C` |
| `max_capacitance` | five cells at `ss_1p08V_m40C`, all within their bound | none |
| mapping | `map_small.v` on both libraries, `map_mux_xor.v` with `--require-cell` for the mux and the XOR | `map_mux_xor.v` at `tt_1p20V_25C` |

### Unseen points

| cell | `tt_1p20V_25C`, worst | `ss_1p08V_m40C`, worst |
|---|---|---|
| `sg13g2_o21ai_1` | -1.56% (-0.67 ps), B1 with A1&A2, `cell_fall` | -1.12% (-7.06 ps), A2 without `when`, `cell_fall` |
| `sg13g2_mux2_1` | -1.32% (-1.67 ps), A1 with A0&S, `cell_rise` | -0.67% (-4.31 ps), A0 with A1&!S, `cell_rise` |
| `sg13g2_xor2_1` | +1.01% (+3.49 ps), A without `when`, `cell_rise` | +1.32% (+9.78 ps), A without `when`, `cell_fall` |
| `sg13g2_buf_8` | -0.52% (-1.37 ps), A, `cell_fall` | -0.22% (-0.47 ps), A, `cell_rise` |

The worst of all 86 groups was -1.69% (-2.55 ps, `sg13g2_nand3_1` C without `when`, `cell_rise`, `tt_1p20V_25C`). The non-unate groups without `when` of the XOR and of S of the mux were held to the greatest value over both side states after each input edge. The check of 94f1996, run on the same libraries, held them to the side states of the arc's own sense only and reported six misses there, all of them groups without `when` (both XOR inputs and mux S, at both corner points), up to +260.2% in `fall_transition` of XOR B at `ss_1p08V_m40C` (0.399 ns written against 0.111 ns with A low). An XOR output falling after a slow rising input follows that input through the series pull-down, while after a falling input the internal NOR stage sharpens it, so the greatest `fall_transition` of the two states is several times the one of the state with A low.

### Arcs in place

Each cell's chain pin with the chain's side state, both input edges, at the slowest and the middle slew. The worst of the four arcs of each cell:

| cell | `tt_1p20V_25C` | `ss_1p08V_m40C` |
|---|---|---|
| `sg13g2_o21ai_1` | input fall, middle slew: delay -0.90% (-3.48 ps) | input fall, middle slew: delay -1.49% (-8.27 ps) |
| `sg13g2_mux2_1` | input fall, slowest slew: delay -1.79% (-9.71 ps) | input fall, slowest slew: delay -2.53% (-25.61 ps) |
| `sg13g2_xor2_1` | input fall, middle slew: delay -1.49% (-3.48 ps) | input fall, middle slew: delay -2.02% (-7.72 ps) |
| `sg13g2_buf_8` | input rise, middle slew: delay -0.78% (-1.93 ps) | input rise, slowest slew: delay -0.44% (-3.93 ps) |

### Pin capacitance in place

| cell and pin | edge | `tt_1p20V_25C` delay, slew | `ss_1p08V_m40C` delay, slew |
|---|---|---|---|
| `sg13g2_o21ai_1` A1 | rise | +0.25%, -7.12% (-1.62 ps) | -0.57%, -2.08% |
| `sg13g2_o21ai_1` A1 | fall | +0.58%, -5.37% (-1.01 ps) | +0.14%, -2.59% |
| `sg13g2_mux2_1` A0 | rise | +0.46%, -4.16% | -0.24%, -1.73% |
| `sg13g2_mux2_1` A0 | fall | +0.43%, -1.95% | -0.14%, -0.89% |
| `sg13g2_xor2_1` A | rise | -0.19%, **-8.40% (-2.61 ps)** | -1.06%, -0.63% |
| `sg13g2_xor2_1` A | fall | +0.32%, -6.79% (-1.70 ps) | +0.25%, -3.95% |
| `sg13g2_buf_8` A | rise | -0.23%, **-12.17% (-5.07 ps)** | -1.01%, -3.89% |
| `sg13g2_buf_8` A | fall | +0.11%, **-7.05% (-2.20 ps)** | -0.30%, -3.88% |

The three slews in bold miss 5% or 2 ps. The written capacitance gives the driver the real pin's delay within 1.1% at every one of these pin edges, but the lumped capacitor's edge at the pin is faster than the real pin's, by more where the pin is larger (4.9 fF on the XOR, 7.0 fF on the buffer). At `ss_1p08V_m40C` the same pins pass. The window share (`pin_cap_share` 0.6) was left as it is.

### Chain timing

| cell | `tt_1p20V_25C`, rising and falling launch | `ss_1p08V_m40C`, rising and falling launch | net edges |
|---|---|---|---|
| `sg13g2_o21ai_1` | -8.85%, -6.68% | -8.55%, -5.50% | alternate |
| `sg13g2_mux2_1` | -6.91%, -2.84% | -6.52%, -3.07% | follow the launch |
| `sg13g2_xor2_1` | -5.85%, +9.99% | -4.87%, **+13.75%** | follow the launch |
| `sg13g2_buf_8` | -6.48%, -4.52% | -7.14%, -5.07% | follow the launch |

OpenSTA found exactly one path per launch on every chain, with the deck's edge on every net. The falling launch of the XOR misses the 10% bound at `ss_1p08V_m40C` (OpenSTA 1611.4 ps against 1416.6 ps) and lies 0.01 points inside it at `tt_1p20V_25C` (969.3 ps against 881.3 ps). OpenSTA gives the falling nets 230.8 ps (`ss_1p08V_m40C`) where the direct run has 131.0 ps. `report_dcalc` of stage 3 shows where this comes from. The arc of the chain's own state (A falling, B low) gives a falling output edge of 120.1 ps, but OpenSTA keeps one falling slew per pin, the greatest over every arc that ends in a falling output, and the arcs from a rising A (the group with B high and the `non_unate` group without `when`) give 230.8 ps. The delays follow the arc of the chain's state, so only the slews carry the other state. On a copy of the library without those two groups of pin A, the same chain reads 1357.8 ps (-4.15%) at `ss_1p08V_m40C` and 846.1 ps (-3.99%) at `tt_1p20V_25C`. Tying B through `set_case_analysis` on a port in place of the Verilog constant gives the same 230.8 ps. The written tables of the XOR themselves met the unseen-point and in-place checks.

### max_capacitance

| cell | `max_capacitance` | slowest output transition | against `max_transition` 2.5074 ns |
|---|---|---|---|
| `sg13g2_nand3_1` | 0.180361 pF | 2.50731 ns, A input rise, output fall | -0.00% |
| `sg13g2_o21ai_1` | 0.169396 pF | 2.50432 ns, A2 with A1=0 B1=1, input fall, output rise | -0.12% |
| `sg13g2_xor2_1` | 0.195141 pF | 2.50443 ns, A with B=1, input fall, output rise | -0.12% |
| `sg13g2_mux2_1` | 0.3 pF, the top of the load index | 1.76421 ns, A0 with A1=0 S=0, input rise, output rise | -29.64%, below |
| `sg13g2_buf_8` | 2.4 pF, the top of the load index | 1.76079 ns, A, input rise, output rise | -29.78%, below |

The program at dcc3f03 failed the mux and the buffer, because it held the slowest transition equal to `max_transition` even where no table reaches it and the written value is the top of the load index. From b175294 such a transition must stay below `max_transition`.

### Mapping

`map_small.v` mapped onto both libraries with every cell a library cell, and ABC placed five `sg13g2_xor2_1` in it on both. `tests/cases/map_mux_xor.v`, a 2:1 mux of two XORs, mapped onto both libraries without an unmapped cell. ABC placed one `sg13g2_mux2_1` and two `sg13g2_xor2_1` at `ss_1p08V_m40C`, but five `sg13g2_inv_1`, five `sg13g2_nand2_1` and two `sg13g2_nand3_1` at `tt_1p20V_25C`, so `--require-cell sg13g2_mux2_1 --require-cell sg13g2_xor2_1` fails there. ABC's `map` is driven by delay first. Its own timing (`stime -p` after the mapping) read 141.4 ps for the NAND network against 189.2 ps for the mux and the two XORs at `tt_1p20V_25C`, and with `map -a`, which is driven by area, it placed the mux and the XORs at both points (47.2 against 81.6 square micrometres).
