* sg13g2_inv_1 driver into 3 fF and the wire after two shaping inverters, tt 1.20 V 25 C

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY AND IDEAL RAMP
* The ramp rises at 100 ps and falls at 1.1 ns, 40 ps rail to rail.
Vdd vdd 0 1.2
Vramp ramp 0 pwl(0 0 100p 0 140p 1.2 1.1n 1.2 1.14n 0)

* SHAPING STAGES AND DRIVER
* sg13g2_inv_1 ports: Y A VDD VSS
Xshape1 shape1 ramp vdd 0 sg13g2_inv_1
Xshape2 shape2 shape1 vdd 0 sg13g2_inv_1
Xdriver pin shape2 vdd 0 sg13g2_inv_1

* LOAD
* The pin's net carries the chain's wire, 0_1k at fanout four.
Cpin pin 0 3f
Cwire pin 0 3.05275f

* DRIVER DELAY AT HALF THE SUPPLY, PIN SLEW FROM 20% TO 80%
* The pin falls after the first ramp edge and rises after the second.
* The step is a fixed 0.1 ps; the check runs paced, at up to 3.2 ps.
.control
set num_threads=1
tran 0.1p 2.10005n 0 0.1p
meas tran delay_fall trig v(shape2) val=0.6 rise=1 targ v(pin) val=0.6 fall=1
meas tran delay_rise trig v(shape2) val=0.6 fall=1 targ v(pin) val=0.6 rise=1
meas tran slew_fall trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1
meas tran slew_rise trig v(pin) val=0.24 rise=1 targ v(pin) val=0.96 rise=1
.endc

.end
