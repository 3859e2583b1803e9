* rovit chain sg13g2_nand3_1 A at ss 1.08 V
* models 0123abcd ngspice ngspice-45
.include mos_ss.lib
.include sg13g2_stdcell.spice
.param vdd=1.08

* START STATE
.nodeset v(n1)=1.08 v(n2)=0 v(n3)=1.08 v(n4)=0 v(n5)=1.08 v(n6)=0 v(n7)=1.08 v(n8)=0

* SUPPLY AND LAUNCH
Vdd vdd 0 {vdd}
Vin n0 0 pwl(0 0 2.59818810664e-10 0 5.19637621329e-10 {vdd} 3.37764453864e-09 {vdd} 3.6374633493e-09 0)

* STAGE: THE CELL, ITS DUMMY FANOUT AND THE WIRE
.subckt stage a y vdd
Xcell y a vdd vdd vdd 0 sg13g2_nand3_1
Xdummy1 dummy1 y vdd vdd vdd 0 sg13g2_nand3_1
Xdummy2 dummy2 y vdd vdd vdd 0 sg13g2_nand3_1
Xdummy3 dummy3 y vdd vdd vdd 0 sg13g2_nand3_1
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
Xlast last n8 vdd vdd vdd 0 sg13g2_nand3_1

* ONE RUN PER TEMPERATURE
* Setting up the chain costs about as much as two transients, so every temperature of the
* curve runs in this one start. Set this way, the temperature gave the same delays to the last
* digit as separate .temp decks (nand3 at ff, 1.20 V, -40, 20 and 125 C).
.control
set num_threads=1
* -40 C
option temp=-40
tran 2.11136404111e-11 6.48716601632e-09 0 2.11136404111e-11
meas tran delay_rise_t0 trig v(n2) val=0.54 rise=1 targ v(n7) val=0.54 fall=1
meas tran delay_fall_t0 trig v(n2) val=0.54 fall=1 targ v(n7) val=0.54 rise=1
meas tran passed_t0 find v(n8) at=3.37764453864e-09
* 125 C
option temp=125
tran 2.11136404111e-11 6.48716601632e-09 0 2.11136404111e-11
meas tran delay_rise_t1 trig v(n2) val=0.54 rise=1 targ v(n7) val=0.54 fall=1
meas tran delay_fall_t1 trig v(n2) val=0.54 fall=1 targ v(n7) val=0.54 rise=1
meas tran passed_t1 find v(n8) at=3.37764453864e-09
.endc
.end
