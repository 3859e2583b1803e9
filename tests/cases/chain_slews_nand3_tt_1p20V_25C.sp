* sg13g2_nand3_1 chain with net transitions, tt 1.20 V 25 C

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY AND LAUNCH
Vdd vdd 0 1.2
Vin n0 0 pwl(0 0 100p 0 160p 1.2 1.8n 1.2 1.86n 0)

* CHAIN
Xstage1 n1 n0 vdd vdd vdd 0 sg13g2_nand3_1
Xstage2 n2 n1 vdd vdd vdd 0 sg13g2_nand3_1
Xstage3 n3 n2 vdd vdd vdd 0 sg13g2_nand3_1
Xstage4 n4 n3 vdd vdd vdd 0 sg13g2_nand3_1
Xstage5 n5 n4 vdd vdd vdd 0 sg13g2_nand3_1
Xstage6 n6 n5 vdd vdd vdd 0 sg13g2_nand3_1
Xstage7 n7 n6 vdd vdd vdd 0 sg13g2_nand3_1
Xstage8 n8 n7 vdd vdd vdd 0 sg13g2_nand3_1

* FANOUT LOAD
* n8 has no next stage, so it carries a fourth dummy to keep its load equal to the others.
Xload1a open1a n1 vdd vdd vdd 0 sg13g2_nand3_1
Xload1b open1b n1 vdd vdd vdd 0 sg13g2_nand3_1
Xload1c open1c n1 vdd vdd vdd 0 sg13g2_nand3_1

Xload2a open2a n2 vdd vdd vdd 0 sg13g2_nand3_1
Xload2b open2b n2 vdd vdd vdd 0 sg13g2_nand3_1
Xload2c open2c n2 vdd vdd vdd 0 sg13g2_nand3_1

Xload3a open3a n3 vdd vdd vdd 0 sg13g2_nand3_1
Xload3b open3b n3 vdd vdd vdd 0 sg13g2_nand3_1
Xload3c open3c n3 vdd vdd vdd 0 sg13g2_nand3_1

Xload4a open4a n4 vdd vdd vdd 0 sg13g2_nand3_1
Xload4b open4b n4 vdd vdd vdd 0 sg13g2_nand3_1
Xload4c open4c n4 vdd vdd vdd 0 sg13g2_nand3_1

Xload5a open5a n5 vdd vdd vdd 0 sg13g2_nand3_1
Xload5b open5b n5 vdd vdd vdd 0 sg13g2_nand3_1
Xload5c open5c n5 vdd vdd vdd 0 sg13g2_nand3_1

Xload6a open6a n6 vdd vdd vdd 0 sg13g2_nand3_1
Xload6b open6b n6 vdd vdd vdd 0 sg13g2_nand3_1
Xload6c open6c n6 vdd vdd vdd 0 sg13g2_nand3_1

Xload7a open7a n7 vdd vdd vdd 0 sg13g2_nand3_1
Xload7b open7b n7 vdd vdd vdd 0 sg13g2_nand3_1
Xload7c open7c n7 vdd vdd vdd 0 sg13g2_nand3_1

Xload8a open8a n8 vdd vdd vdd 0 sg13g2_nand3_1
Xload8b open8b n8 vdd vdd vdd 0 sg13g2_nand3_1
Xload8c open8c n8 vdd vdd vdd 0 sg13g2_nand3_1
Xload8d open8d n8 vdd vdd vdd 0 sg13g2_nand3_1

* WIRE LOAD
* 0_1k at fanout 4: 0.0001 pF * (6.43 + (4 - 1) / (5 - 1) * (38.56 - 6.43)) = 0.0001 pF * 30.5275 = 3.05275 fF
Cwire1 n1 0 3.05275f
Cwire2 n2 0 3.05275f
Cwire3 n3 0 3.05275f
Cwire4 n4 0 3.05275f
Cwire5 n5 0 3.05275f
Cwire6 n6 0 3.05275f
Cwire7 n7 0 3.05275f
Cwire8 n8 0 3.05275f

* DELAY N2 TO N7 AND THE 20-80% TIMES OF N3 TO N7
* The rising launch comes first. After it n3, n5 and n7 fall and n4 and n6 rise, and every net
* moves back after the falling launch, so each net crosses its thresholds once in each direction.
* Measure names give the launch, so slew_rise_n3 is the falling edge of n3 after the rising launch.
* A 1 ps maximum step moves every value by less than 0.05% from the 2 ps used here. The stop time
* lies a quarter step past a multiple of the step to avoid a "timestep too small" abort.
.control
set num_threads=1
tran 2p 3.2005n 0 2p
meas tran delay_rise_l1 trig v(n2) val=0.6 rise=1 targ v(n7) val=0.6 fall=1
meas tran delay_fall_l2 trig v(n2) val=0.6 fall=1 targ v(n7) val=0.6 rise=1
meas tran slew_rise_n3 trig v(n3) val=0.96 fall=1 targ v(n3) val=0.24 fall=1
meas tran slew_fall_n3 trig v(n3) val=0.24 rise=1 targ v(n3) val=0.96 rise=1
meas tran slew_rise_n4 trig v(n4) val=0.24 rise=1 targ v(n4) val=0.96 rise=1
meas tran slew_fall_n4 trig v(n4) val=0.96 fall=1 targ v(n4) val=0.24 fall=1
meas tran slew_rise_n5 trig v(n5) val=0.96 fall=1 targ v(n5) val=0.24 fall=1
meas tran slew_fall_n5 trig v(n5) val=0.24 rise=1 targ v(n5) val=0.96 rise=1
meas tran slew_rise_n6 trig v(n6) val=0.24 rise=1 targ v(n6) val=0.96 rise=1
meas tran slew_fall_n6 trig v(n6) val=0.96 fall=1 targ v(n6) val=0.24 fall=1
meas tran slew_rise_n7 trig v(n7) val=0.96 fall=1 targ v(n7) val=0.24 fall=1
meas tran slew_fall_n7 trig v(n7) val=0.24 rise=1 targ v(n7) val=0.96 rise=1
.endc

.end
