* Generated: rendered by rovit characterize from decks/arc.sp with the paced step (design review N19)
* for study/ci.toml at tt_1p20V_25C; only the loads 0.001 and 0.008 pF are kept. Read by
* tests/integration/step_bench.py.
* rovit arc sg13g2_mux2_1 S A0_1_A1_0 slew 2.5074 ns at tt_1p20V_25C
* models aa374c8ffd7941b4a35703a30c2492b23693b402f5e21d327282403c311e344a ngspice ngspice-45
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
Va0 a0 0 {vdd}
Va1 a1 0 0

* DRIVER AND LOAD
* The input is a B source of time: the rising edge shifted by v(first) and the falling edge by
* v(second), both in ns and altered per load. A PWL source cuts the step at each of its points,
* which tripled an arc run's timepoints; pwl() in a B source sets no breakpoints (design review N17).
Vfirst first 0 0
Vsecond second 0 1
Bin s 0 v = pwl(time - v(first) * 1e-9, -1, 0, 0, 0, 1.68000670019e-11, 0.006, 3.28001308133e-11, 0.012, 6.47502582367e-11, 0.024, 9.67703859392e-11, 0.036, 1.28870513961e-10, 0.048, 1.61050642301e-10, 0.06, 2.01380803146e-10, 0.075, 2.41850964549e-10, 0.09, 2.8244112643e-10, 0.105, 3.2317128887e-10, 0.12, 3.64041451868e-10, 0.135, 4.05051615425e-10, 0.15, 4.4620177954e-10, 0.165, 4.87501944253e-10, 0.18, 5.28952109564e-10, 0.195, 5.70552275474e-10, 0.21, 6.12322442061e-10, 0.225, 6.54252609287e-10, 0.24, 6.96352777191e-10, 0.255, 7.38622945772e-10, 0.27, 7.81073115072e-10, 0.285, 8.23713285129e-10, 0.3, 8.66543455944e-10, 0.315, 9.09573627557e-10, 0.33, 9.52803799967e-10, 0.345, 9.96243973215e-10, 0.36, 1.0180540602e-09, 0.3675, 1.03991414738e-09, 0.375, 1.0618342348e-09, 0.3825, 1.08380432242e-09, 0.39, 1.10584441032e-09, 0.3975, 1.12793449842e-09, 0.405, 1.1500945868e-09, 0.4125, 1.17231467542e-09, 0.42, 1.19459476428e-09, 0.4275, 1.21694485341e-09, 0.435, 1.23936494283e-09, 0.4425, 1.26184503248e-09, 0.45, 1.28439512242e-09, 0.4575, 1.30702521267e-09, 0.465, 1.3297253032e-09, 0.4725, 1.35249539402e-09, 0.48, 1.37535548519e-09, 0.4875, 1.3982755766e-09, 0.495, 1.42128566836e-09, 0.5025, 1.44438576049e-09, 0.51, 1.4675558529e-09, 0.5175, 1.49081594566e-09, 0.525, 1.51416603879e-09, 0.5325, 1.53761613231e-09, 0.54, 1.56114622616e-09, 0.5475, 1.5847763204e-09, 0.555, 1.60850641504e-09, 0.5625, 1.63233651008e-09, 0.57, 1.65627660555e-09, 0.5775, 1.68031670143e-09, 0.585, 1.70446679775e-09, 0.5925, 1.7287268945e-09, 0.6, 1.75310699173e-09, 0.6075, 1.77761708948e-09, 0.615, 1.80223718767e-09, 0.6225, 1.82698728638e-09, 0.63, 1.85187738565e-09, 0.6375, 1.87688748539e-09, 0.645, 1.90204758574e-09, 0.6525, 1.92735768668e-09, 0.66, 1.95280778818e-09, 0.6675, 1.97841789032e-09, 0.675, 2.00418799309e-09, 0.6825, 2.03011809651e-09, 0.69, 2.05622820064e-09, 0.6975, 2.08250830545e-09, 0.705, 2.10896841098e-09, 0.7125, 2.1356285173e-09, 0.72, 2.16248862443e-09, 0.7275, 2.18954873235e-09, 0.735, 2.21681884111e-09, 0.7425, 2.24430895074e-09, 0.75, 2.27203906133e-09, 0.7575, 2.30000917288e-09, 0.765, 2.32821928539e-09, 0.7725, 2.35669939898e-09, 0.78, 2.3854395136e-09, 0.7875, 2.41446962938e-09, 0.795, 2.44379974635e-09, 0.8025, 2.47342986452e-09, 0.81, 2.50338998401e-09, 0.8175, 2.53368010481e-09, 0.825, 2.56433022705e-09, 0.8325, 2.59535035076e-09, 0.84, 2.6585706029e-09, 0.855, 2.72351086189e-09, 0.87, 2.79034112842e-09, 0.885, 2.85928140337e-09, 0.9, 2.93057168769e-09, 0.915, 3.0044919825e-09, 0.93, 3.08139228919e-09, 0.945, 3.16165260929e-09, 0.96, 3.2457529447e-09, 0.975, 3.33427329773e-09, 0.99, 3.42789367111e-09, 1.005, 3.52750406837e-09, 1.02, 3.63418449384e-09, 1.035, 3.74933495308e-09, 1.05, 3.87482545356e-09, 1.065, 4.01312600513e-09, 1.08, 4.16773662175e-09, 1.095, 4.34373732367e-09, 1.11, 4.54897814221e-09, 1.125, 4.79647912929e-09, 1.14, 5.0404501023e-09, 1.152, 5.35031133808e-09, 1.164, 5.77833304512e-09, 1.176, 6.07544423006e-09, 1.182, 6.48318585621e-09, 1.188, 7.14012847622e-09, 1.194, 9.07283618424e-09, 1.2, 1, 1.2) + pwl(time - v(second) * 1e-9, -1, 1.2, 0, 1.2, 1.9497273562e-11, 1.194, 3.72042495515e-11, 1.188, 7.23063019536e-11, 1.176, 1.07444554307e-10, 1.164, 1.42644906575e-10, 1.152, 1.77908658758e-10, 1.14, 2.22078898864e-10, 1.125, 2.66351338831e-10, 1.11, 3.10728078657e-10, 1.095, 3.55210918339e-10, 1.08, 3.99801957874e-10, 1.065, 4.44503597259e-10, 1.05, 4.89317736492e-10, 1.035, 5.34246875569e-10, 1.02, 5.79293514486e-10, 1.005, 6.24460153241e-10, 0.99, 6.69749491829e-10, 0.975, 7.15164330247e-10, 0.96, 7.60707568491e-10, 0.945, 8.06382306557e-10, 0.93, 8.5219184444e-10, 0.915, 8.98139482135e-10, 0.9, 9.44229419638e-10, 0.885, 9.90464356944e-10, 0.87, 1.03684929405e-09, 0.855, 1.08338823094e-09, 0.84, 1.10671719931e-09, 0.8325, 1.13008516762e-09, 0.825, 1.15349513588e-09, 0.8175, 1.17694610408e-09, 0.81, 1.20043907222e-09, 0.8025, 1.22397504031e-09, 0.795, 1.24755500833e-09, 0.7875, 1.2711789763e-09, 0.78, 1.29484694421e-09, 0.7725, 1.31856091205e-09, 0.765, 1.34232187983e-09, 0.7575, 1.36613084755e-09, 0.75, 1.3899868152e-09, 0.7425, 1.41389178278e-09, 0.735, 1.4378477503e-09, 0.7275, 1.46185371775e-09, 0.72, 1.48591168512e-09, 0.7125, 1.51002365243e-09, 0.705, 1.53418861966e-09, 0.6975, 1.55840858682e-09, 0.69, 1.5826855539e-09, 0.6825, 1.6070195209e-09, 0.675, 1.63141248783e-09, 0.6675, 1.65586545467e-09, 0.66, 1.68037942143e-09, 0.6525, 1.7049563881e-09, 0.645, 1.72959735469e-09, 0.6375, 1.75430432119e-09, 0.63, 1.77907928759e-09, 0.6225, 1.80392225391e-09, 0.615, 1.82883722012e-09, 0.6075, 1.85382418624e-09, 0.6, 1.87888515226e-09, 0.5925, 1.90402411817e-09, 0.585, 1.92924108398e-09, 0.5775, 1.95453904967e-09, 0.57, 1.97992001526e-09, 0.5625, 2.00538698072e-09, 0.555, 2.03094294607e-09, 0.5475, 2.05658891129e-09, 0.54, 2.08232887639e-09, 0.5325, 2.10816584136e-09, 0.525, 2.13410280619e-09, 0.5175, 2.16014277088e-09, 0.51, 2.18628973542e-09, 0.5025, 2.21254769982e-09, 0.495, 2.23891966406e-09, 0.4875, 2.26541062813e-09, 0.48, 2.29202359205e-09, 0.4725, 2.31876455579e-09, 0.465, 2.34563851935e-09, 0.4575, 2.37264948272e-09, 0.45, 2.3998034459e-09, 0.4425, 2.42710740888e-09, 0.435, 2.45456537164e-09, 0.4275, 2.48218633419e-09, 0.42, 2.50997529651e-09, 0.4125, 2.53794125859e-09, 0.405, 2.56609222041e-09, 0.3975, 2.59443518198e-09, 0.39, 2.62298114327e-09, 0.3825, 2.65173810428e-09, 0.375, 2.68071806498e-09, 0.3675, 2.70993202537e-09, 0.36, 2.76910894513e-09, 0.345, 2.82937586341e-09, 0.33, 2.89085878004e-09, 0.315, 2.95370169482e-09, 0.3, 3.01807360753e-09, 0.285, 3.0841755179e-09, 0.27, 3.1522444256e-09, 0.255, 3.22256433025e-09, 0.24, 3.29547623138e-09, 0.225, 3.37139812843e-09, 0.21, 3.4508430207e-09, 0.195, 3.53445090733e-09, 0.18, 3.62303578721e-09, 0.165, 3.71764665892e-09, 0.15, 3.81966852058e-09, 0.135, 3.93097936965e-09, 0.12, 4.05420920255e-09, 0.105, 4.19320501407e-09, 0.09, 4.35390579616e-09, 0.075, 4.54619653542e-09, 0.06, 4.73457027999e-09, 0.048, 4.97262895718e-09, 0.036, 5.30007451317e-09, 0.024, 5.5267542058e-09, 0.018, 5.83734478464e-09, 0.012, 6.33704910705e-09, 0.006, 7.80520611625e-09, 0, 1, 0) - 1.2
Xdut x a0 a1 s vdd 0 sg13g2_mux2_1
Cload x 0 1f

* STEP
* ngspice's truncation error paces the run. At its default reltol the charge tolerance of so small
* a cell is loose enough that only the maximum step bounds it, and a fixed step a thirtieth of the
* output's time scale left the 30 ps output edge of a buffered cell behind a 4 ns input ramp two
* steps wide. With these tolerances the step follows the edges, within 0.32% of a run at a
* sixteenth of the fixed step (design review N19).
.options reltol=1e-4 trtol=0.01 abstol=1e-10

.control
set num_threads=1
* load 0.001 pF
alter cload 1e-15
alter @vfirst[dc] = 0.05
alter @vsecond[dc] = 9.38900368424
tran 2.4688e-10 1.8786025e-08 0 2.4688e-10
meas tran delay_inrise_l0 trig v(s) val=0.6 rise=1 targ v(x) val=0.6 fall=1
meas tran slew_inrise_l0 trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
meas tran settle_inrise_l0 find v(x) at=9.38900368424e-09
meas tran delay_infall_l0 trig v(s) val=0.6 td=9.38900368424e-09 fall=1 targ v(x) val=0.6 td=9.38900368424e-09 rise=1
meas tran slew_infall_l0 trig v(x) val=0.24 td=9.38900368424e-09 rise=1 targ v(x) val=0.96 td=9.38900368424e-09 rise=1
meas tran settle_infall_l0 find v(x) at=1.87368398685e-08
* load 0.008 pF
alter cload 8e-15
alter @vfirst[dc] = 0.05
alter @vsecond[dc] = 9.65971118424
tran 2.7488e-10 1.931891e-08 0 2.7488e-10
meas tran delay_inrise_l3 trig v(s) val=0.6 rise=1 targ v(x) val=0.6 fall=1
meas tran slew_inrise_l3 trig v(x) val=0.96 fall=1 targ v(x) val=0.24 fall=1
meas tran settle_inrise_l3 find v(x) at=9.65971118424e-09
meas tran delay_infall_l3 trig v(s) val=0.6 td=9.65971118424e-09 fall=1 targ v(x) val=0.6 td=9.65971118424e-09 rise=1
meas tran slew_infall_l3 trig v(x) val=0.24 td=9.65971118424e-09 rise=1 targ v(x) val=0.96 td=9.65971118424e-09 rise=1
meas tran settle_infall_l3 find v(x) at=1.92700473685e-08
.endc
.end
