* sg13g2_nand3_1 chain with loaded dummies and net transitions, tt 1.20 V 25 C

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

* FANOUT OF THE DUMMIES
* Each dummy drives four more copies and the wire, as a chain net does. The fourth load of n8
* stands in for a ninth stage and drives nothing.
Xfan1a1 open1a1 open1a vdd vdd vdd 0 sg13g2_nand3_1
Xfan1a2 open1a2 open1a vdd vdd vdd 0 sg13g2_nand3_1
Xfan1a3 open1a3 open1a vdd vdd vdd 0 sg13g2_nand3_1
Xfan1a4 open1a4 open1a vdd vdd vdd 0 sg13g2_nand3_1
Cdum1a open1a 0 3.05275f
Xfan1b1 open1b1 open1b vdd vdd vdd 0 sg13g2_nand3_1
Xfan1b2 open1b2 open1b vdd vdd vdd 0 sg13g2_nand3_1
Xfan1b3 open1b3 open1b vdd vdd vdd 0 sg13g2_nand3_1
Xfan1b4 open1b4 open1b vdd vdd vdd 0 sg13g2_nand3_1
Cdum1b open1b 0 3.05275f
Xfan1c1 open1c1 open1c vdd vdd vdd 0 sg13g2_nand3_1
Xfan1c2 open1c2 open1c vdd vdd vdd 0 sg13g2_nand3_1
Xfan1c3 open1c3 open1c vdd vdd vdd 0 sg13g2_nand3_1
Xfan1c4 open1c4 open1c vdd vdd vdd 0 sg13g2_nand3_1
Cdum1c open1c 0 3.05275f

Xfan2a1 open2a1 open2a vdd vdd vdd 0 sg13g2_nand3_1
Xfan2a2 open2a2 open2a vdd vdd vdd 0 sg13g2_nand3_1
Xfan2a3 open2a3 open2a vdd vdd vdd 0 sg13g2_nand3_1
Xfan2a4 open2a4 open2a vdd vdd vdd 0 sg13g2_nand3_1
Cdum2a open2a 0 3.05275f
Xfan2b1 open2b1 open2b vdd vdd vdd 0 sg13g2_nand3_1
Xfan2b2 open2b2 open2b vdd vdd vdd 0 sg13g2_nand3_1
Xfan2b3 open2b3 open2b vdd vdd vdd 0 sg13g2_nand3_1
Xfan2b4 open2b4 open2b vdd vdd vdd 0 sg13g2_nand3_1
Cdum2b open2b 0 3.05275f
Xfan2c1 open2c1 open2c vdd vdd vdd 0 sg13g2_nand3_1
Xfan2c2 open2c2 open2c vdd vdd vdd 0 sg13g2_nand3_1
Xfan2c3 open2c3 open2c vdd vdd vdd 0 sg13g2_nand3_1
Xfan2c4 open2c4 open2c vdd vdd vdd 0 sg13g2_nand3_1
Cdum2c open2c 0 3.05275f

Xfan3a1 open3a1 open3a vdd vdd vdd 0 sg13g2_nand3_1
Xfan3a2 open3a2 open3a vdd vdd vdd 0 sg13g2_nand3_1
Xfan3a3 open3a3 open3a vdd vdd vdd 0 sg13g2_nand3_1
Xfan3a4 open3a4 open3a vdd vdd vdd 0 sg13g2_nand3_1
Cdum3a open3a 0 3.05275f
Xfan3b1 open3b1 open3b vdd vdd vdd 0 sg13g2_nand3_1
Xfan3b2 open3b2 open3b vdd vdd vdd 0 sg13g2_nand3_1
Xfan3b3 open3b3 open3b vdd vdd vdd 0 sg13g2_nand3_1
Xfan3b4 open3b4 open3b vdd vdd vdd 0 sg13g2_nand3_1
Cdum3b open3b 0 3.05275f
Xfan3c1 open3c1 open3c vdd vdd vdd 0 sg13g2_nand3_1
Xfan3c2 open3c2 open3c vdd vdd vdd 0 sg13g2_nand3_1
Xfan3c3 open3c3 open3c vdd vdd vdd 0 sg13g2_nand3_1
Xfan3c4 open3c4 open3c vdd vdd vdd 0 sg13g2_nand3_1
Cdum3c open3c 0 3.05275f

Xfan4a1 open4a1 open4a vdd vdd vdd 0 sg13g2_nand3_1
Xfan4a2 open4a2 open4a vdd vdd vdd 0 sg13g2_nand3_1
Xfan4a3 open4a3 open4a vdd vdd vdd 0 sg13g2_nand3_1
Xfan4a4 open4a4 open4a vdd vdd vdd 0 sg13g2_nand3_1
Cdum4a open4a 0 3.05275f
Xfan4b1 open4b1 open4b vdd vdd vdd 0 sg13g2_nand3_1
Xfan4b2 open4b2 open4b vdd vdd vdd 0 sg13g2_nand3_1
Xfan4b3 open4b3 open4b vdd vdd vdd 0 sg13g2_nand3_1
Xfan4b4 open4b4 open4b vdd vdd vdd 0 sg13g2_nand3_1
Cdum4b open4b 0 3.05275f
Xfan4c1 open4c1 open4c vdd vdd vdd 0 sg13g2_nand3_1
Xfan4c2 open4c2 open4c vdd vdd vdd 0 sg13g2_nand3_1
Xfan4c3 open4c3 open4c vdd vdd vdd 0 sg13g2_nand3_1
Xfan4c4 open4c4 open4c vdd vdd vdd 0 sg13g2_nand3_1
Cdum4c open4c 0 3.05275f

Xfan5a1 open5a1 open5a vdd vdd vdd 0 sg13g2_nand3_1
Xfan5a2 open5a2 open5a vdd vdd vdd 0 sg13g2_nand3_1
Xfan5a3 open5a3 open5a vdd vdd vdd 0 sg13g2_nand3_1
Xfan5a4 open5a4 open5a vdd vdd vdd 0 sg13g2_nand3_1
Cdum5a open5a 0 3.05275f
Xfan5b1 open5b1 open5b vdd vdd vdd 0 sg13g2_nand3_1
Xfan5b2 open5b2 open5b vdd vdd vdd 0 sg13g2_nand3_1
Xfan5b3 open5b3 open5b vdd vdd vdd 0 sg13g2_nand3_1
Xfan5b4 open5b4 open5b vdd vdd vdd 0 sg13g2_nand3_1
Cdum5b open5b 0 3.05275f
Xfan5c1 open5c1 open5c vdd vdd vdd 0 sg13g2_nand3_1
Xfan5c2 open5c2 open5c vdd vdd vdd 0 sg13g2_nand3_1
Xfan5c3 open5c3 open5c vdd vdd vdd 0 sg13g2_nand3_1
Xfan5c4 open5c4 open5c vdd vdd vdd 0 sg13g2_nand3_1
Cdum5c open5c 0 3.05275f

Xfan6a1 open6a1 open6a vdd vdd vdd 0 sg13g2_nand3_1
Xfan6a2 open6a2 open6a vdd vdd vdd 0 sg13g2_nand3_1
Xfan6a3 open6a3 open6a vdd vdd vdd 0 sg13g2_nand3_1
Xfan6a4 open6a4 open6a vdd vdd vdd 0 sg13g2_nand3_1
Cdum6a open6a 0 3.05275f
Xfan6b1 open6b1 open6b vdd vdd vdd 0 sg13g2_nand3_1
Xfan6b2 open6b2 open6b vdd vdd vdd 0 sg13g2_nand3_1
Xfan6b3 open6b3 open6b vdd vdd vdd 0 sg13g2_nand3_1
Xfan6b4 open6b4 open6b vdd vdd vdd 0 sg13g2_nand3_1
Cdum6b open6b 0 3.05275f
Xfan6c1 open6c1 open6c vdd vdd vdd 0 sg13g2_nand3_1
Xfan6c2 open6c2 open6c vdd vdd vdd 0 sg13g2_nand3_1
Xfan6c3 open6c3 open6c vdd vdd vdd 0 sg13g2_nand3_1
Xfan6c4 open6c4 open6c vdd vdd vdd 0 sg13g2_nand3_1
Cdum6c open6c 0 3.05275f

Xfan7a1 open7a1 open7a vdd vdd vdd 0 sg13g2_nand3_1
Xfan7a2 open7a2 open7a vdd vdd vdd 0 sg13g2_nand3_1
Xfan7a3 open7a3 open7a vdd vdd vdd 0 sg13g2_nand3_1
Xfan7a4 open7a4 open7a vdd vdd vdd 0 sg13g2_nand3_1
Cdum7a open7a 0 3.05275f
Xfan7b1 open7b1 open7b vdd vdd vdd 0 sg13g2_nand3_1
Xfan7b2 open7b2 open7b vdd vdd vdd 0 sg13g2_nand3_1
Xfan7b3 open7b3 open7b vdd vdd vdd 0 sg13g2_nand3_1
Xfan7b4 open7b4 open7b vdd vdd vdd 0 sg13g2_nand3_1
Cdum7b open7b 0 3.05275f
Xfan7c1 open7c1 open7c vdd vdd vdd 0 sg13g2_nand3_1
Xfan7c2 open7c2 open7c vdd vdd vdd 0 sg13g2_nand3_1
Xfan7c3 open7c3 open7c vdd vdd vdd 0 sg13g2_nand3_1
Xfan7c4 open7c4 open7c vdd vdd vdd 0 sg13g2_nand3_1
Cdum7c open7c 0 3.05275f

Xfan8a1 open8a1 open8a vdd vdd vdd 0 sg13g2_nand3_1
Xfan8a2 open8a2 open8a vdd vdd vdd 0 sg13g2_nand3_1
Xfan8a3 open8a3 open8a vdd vdd vdd 0 sg13g2_nand3_1
Xfan8a4 open8a4 open8a vdd vdd vdd 0 sg13g2_nand3_1
Cdum8a open8a 0 3.05275f
Xfan8b1 open8b1 open8b vdd vdd vdd 0 sg13g2_nand3_1
Xfan8b2 open8b2 open8b vdd vdd vdd 0 sg13g2_nand3_1
Xfan8b3 open8b3 open8b vdd vdd vdd 0 sg13g2_nand3_1
Xfan8b4 open8b4 open8b vdd vdd vdd 0 sg13g2_nand3_1
Cdum8b open8b 0 3.05275f
Xfan8c1 open8c1 open8c vdd vdd vdd 0 sg13g2_nand3_1
Xfan8c2 open8c2 open8c vdd vdd vdd 0 sg13g2_nand3_1
Xfan8c3 open8c3 open8c vdd vdd vdd 0 sg13g2_nand3_1
Xfan8c4 open8c4 open8c vdd vdd vdd 0 sg13g2_nand3_1
Cdum8c open8c 0 3.05275f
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
