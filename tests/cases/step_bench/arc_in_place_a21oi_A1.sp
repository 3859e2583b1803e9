* Generated: rendered by rovit check-arcs-in-place from decks/arc_in_place.sp with the paced step
* (design review N19) for study/ci.toml at tt_1p20V_25C. Its options line was then set to
* the paced options of design review N21. Read by tests/integration/step_bench.py.
* rovit arc in place sg13g2_a21oi_1 A1 A2_1_B1_0 driver load 0.112295 pF at tt_1p20V_25C
* models aa374c8ffd7941b4a35703a30c2492b23693b402f5e21d327282403c311e344a ngspice ngspice-45
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

* SUPPLY
Vdd vdd 0 {vdd}

* IDEAL RAMP, TWO SHAPING STAGES AND THE REFERENCE DRIVER
* The capacitor on the driver output sets the slew of the edge at the pin.
Vramp ramp 0 pwl(0 0 1e-10 0 1.4e-10 1.2 4.8382e-09 1.2 4.8782e-09 0)
Xshape1 shape1 ramp vdd 0 sg13g2_inv_1
Xshape2 shape2 shape1 vdd 0 sg13g2_inv_1
Xdriver pin shape2 vdd 0 sg13g2_inv_1
Cdriver pin 0 1.12295455e-13

* CELL WITH ITS SIDE INPUTS TIED, AND ITS LOAD
Xdut out pin vdd 0 vdd 0 sg13g2_a21oi_1
Cload out 0 1.57e-14

* STEP
* ngspice's truncation error paces the run, with tolerances tight enough that the charge of the
* devices and the loads sets the step; the maximum step is sixteen times the fixed step that
* these decks ran at before (design review N19).
.options reltol=1e-4 trtol=0.01 abstol=1e-10

* PIN SLEW, DELAY AND OUTPUT TRANSITION, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran 4.968e-11 9.67595625e-09 0 4.968e-11
* falling pin edge
meas tran pin_slew_fall trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1
meas tran delay_fall trig v(pin) val=0.6 fall=1 targ v(out) val=0.6 rise=1
meas tran out_slew_fall trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1
meas tran pin_end_fall find v(pin) at=4.8382e-09
meas tran out_end_fall find v(out) at=4.8382e-09
* rising pin edge
meas tran pin_slew_rise trig v(pin) val=0.24 td=4.8382e-09 rise=1 targ v(pin) val=0.96 td=4.8382e-09 rise=1
meas tran delay_rise trig v(pin) val=0.6 td=4.8382e-09 rise=1 targ v(out) val=0.6 td=4.8382e-09 fall=1
meas tran out_slew_rise trig v(out) val=0.96 td=4.8382e-09 fall=1 targ v(out) val=0.24 td=4.8382e-09 fall=1
meas tran pin_end_rise find v(pin) at=9.5764e-09
meas tran out_end_rise find v(out) at=9.5764e-09
.endc
.end
