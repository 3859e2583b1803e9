* floating capacitor node, recovered operating point
vin a 0 pwl(0 0 1n 0 1.05n 1)
b1 y 0 i=v(a)*(v(y)>0.5 ? 1 : -1)
c1 y 0 1f
.tran 1p 0.9n
.meas tran y_end find v(y) at=0.8n
.control
set num_threads=1
.endc
.end
