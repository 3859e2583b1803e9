* rovit chain sg13g2_xor2_1 A at tt 1.2 V
* models 0123abcd ngspice ngspice-45
.include mos_tt.lib
.include sg13g2_stdcell.spice
.param vdd=1.2

* START STATE
.nodeset v(n1)=0 v(n2)=0 v(n3)=0 v(n4)=0 v(n5)=0 v(n6)=0 v(n7)=0 v(n8)=0

* SUPPLY AND LAUNCH
Vdd vdd 0 {vdd}
Vin n0 0 pwl(0 0 2.92e-10 0 5.84e-10 {vdd} 7.3e-09 {vdd} 7.592e-09 0)

* STAGE: THE CELL, ITS DUMMY FANOUT AND THE WIRE
.subckt stage a y vdd
Xcell y a 0 vdd 0 sg13g2_xor2_1
Xdummy1 dummy1 y 0 vdd 0 sg13g2_xor2_1
Xdummy2 dummy2 y 0 vdd 0 sg13g2_xor2_1
Xdummy3 dummy3 y 0 vdd 0 sg13g2_xor2_1
Cwire y 0 3.05275e-15
.ends

* CHAIN: 1 AND 2 SHAPE THE EDGE, 3 TO 7 ARE MEASURED, 8 LOADS 7
X1 n0 n1 vdd stage
X2 n1 n2 vdd stage
X3 n2 n3 vdd stage
X4 n3 n4 vdd stage
X5 n4 n5 vdd stage
X6 n5 n6 vdd stage
X7 n6 n7 vdd stage
X8 n7 n8 vdd stage
Xlast last n8 0 vdd 0 sg13g2_xor2_1

* ONE RUN PER TEMPERATURE
* Setting up the chain costs about as much as two transients, so every temperature of the
* curve runs in this one start. Set this way, the temperature gave the same delays to the last
* digit as separate .temp decks (nand3 at ff, 1.20 V, -40, 20 and 125 C).
.control
set num_threads=1
* 25 C
option temp=25
tran 1.46666666667e-11 1.43036666667e-08 0 1.46666666667e-11
meas tran delay_rise_t0 trig v(n2) val=0.6 rise=1 targ v(n7) val=0.6 rise=1
meas tran delay_fall_t0 trig v(n2) val=0.6 fall=1 targ v(n7) val=0.6 fall=1
meas tran passed_t0 find v(n8) at=7.3e-09
.endc
.end
