* sg13g2_inv_1 reference driver after two shaping stages, rising and falling output edges, tt 1.20 V 25 C

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY AND IDEAL RAMP
Vdd vdd 0 1.2
Vin in 0 pwl(0 0 100p 0 120p 1.2 3n 1.2 3.02n 0)

* RISING COPY, 30.0611 fF
Xa1 s1 in vdd 0 sg13g2_inv_1
Xa2 s2 s1 vdd 0 sg13g2_inv_1
Xa3 yr s2 vdd 0 sg13g2_inv_1
Cr yr 0 30.0611f

* FALLING COPY, 30.0611 fF
Xb1 t1 in vdd 0 sg13g2_inv_1
Xb2 t2 t1 vdd 0 sg13g2_inv_1
Xb3 yf t2 vdd 0 sg13g2_inv_1
Cf yf 0 30.0611f

.control
set num_threads=1
tran 0.5p 6n 0 0.5p
meas tran rise_2080 trig v(yr) val=0.24 rise=1 td=3n targ v(yr) val=0.96 rise=1 td=3n
meas tran fall_8020 trig v(yf) val=0.96 fall=1 targ v(yf) val=0.24 fall=1
.endc

.end
