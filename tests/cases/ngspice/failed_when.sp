* sg13g2_inv_1 delays, failed when measure
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0)
x1 y a vdd 0 sg13g2_inv_1
cl y 0 5f
.tran 1p 5n
.meas tran delay_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran delay_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran t_cross when v(y)=2 rise=1
.meas tran v_end find v(y) at=4.9n
.meas tran delay_sum param='delay_fall+delay_rise'
.control
set num_threads=1
.endc
.end
