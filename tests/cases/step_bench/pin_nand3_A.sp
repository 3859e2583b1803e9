* Generated: rendered by rovit check-pin-in-place from decks/pin_in_place.sp with the paced step (design
* review N19) for study/ci.toml at tt_1p20V_25C. Its options line was then set to
* the paced options of design review N21. Read by tests/integration/step_bench.py.
* rovit pin in place sg13g2_nand3_1 A B_1_C_1 run a at tt_1p20V_25C
* models aa374c8ffd7941b4a35703a30c2492b23693b402f5e21d327282403c311e344a ngspice ngspice-45
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2

* SUPPLY
Vdd vdd 0 {vdd}

* IDEAL RAMP, TWO SHAPING STAGES AND THE DRIVER
Vramp ramp 0 pwl(0 0 1e-10 0 1.4e-10 1.2 1.986514e-09 1.2 2.026514e-09 0)
Xshape1 shape1 ramp vdd 0 sg13g2_inv_1
Xshape2 shape2 shape1 vdd 0 sg13g2_inv_1
Xdriver pin shape2 vdd 0 sg13g2_inv_1

* DRIVER LOAD
* Run a is the real pin with its side inputs tied and its output loaded; run b is the written
* capacitance of that pin alone.
Xdut out pin vdd vdd vdd 0 sg13g2_nand3_1
Cout out 0 1.32946e-14

* STEP
* ngspice's truncation error paces the run, with tolerances tight enough that the charge of the
* devices and the loads sets the step; the maximum step is sixteen times the fixed step that
* these decks ran at before (design review N19).
.options reltol=1e-4 trtol=0.01 abstol=1e-10

* DRIVER DELAY AND PIN SLEW, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran 3.2e-12 3.97305e-09 0 3.2e-12
meas tran delay_fall trig v(shape2) val=0.6 rise=1 targ v(pin) val=0.6 fall=1
meas tran slew_fall trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1
meas tran pin_end_fall find v(pin) at=1.986514e-09
meas tran delay_rise trig v(shape2) val=0.6 td=1.986514e-09 fall=1 targ v(pin) val=0.6 td=1.986514e-09 rise=1
meas tran slew_rise trig v(pin) val=0.24 td=1.986514e-09 rise=1 targ v(pin) val=0.96 td=1.986514e-09 rise=1
meas tran pin_end_rise find v(pin) at=3.873028e-09
meas tran out_end_fall find v(out) at=1.986514e-09
meas tran out_end_rise find v(out) at=3.873028e-09
.endc
.end
