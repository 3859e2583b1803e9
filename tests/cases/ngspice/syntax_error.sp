* rc delay, bad instance line
vin a 0 pwl(0 0 1n 0 1.05n 1)
r1 a y 1k
c1 y 0 1p
q5 y a
.tran 1p 5n
.meas tran t_half when v(y)=0.5 rise=1
.control
set num_threads=1
.endc
.end
