* sg13g2_inv_1 pin A falling at tt 1.20 V 25 C: the capacitance at which a copy of the inverter,
* driven by an ideal copy of the capacitor's edge, gives the real pin's path delay, found by
* bisection on direct runs

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY AND IDEAL RAMP
* The ramp rises at 100 ps, 40 ps rail to rail, so the pin falls once.
Vdd vdd 0 1.2
Vramp ramp 0 pwl(0 0 100p 0 140p 1.2)

* THE REAL PIN
* sg13g2_inv_1 ports: Y A VDD VSS. The pin's net carries the 0_1k wire at fanout four,
* 0.0001 pF per unit times 30.5275 units. The output carries 14.8432 fF, the fanout-of-four
* load that rovit characterize wrote for this pin at this corner point.
Xs1 s1 ramp vdd 0 sg13g2_inv_1
Xs2 s2 s1 vdd 0 sg13g2_inv_1
Xdrv pin s2 vdd 0 sg13g2_inv_1
Cwire pin 0 3.05275f
Xdut y pin vdd 0 sg13g2_inv_1
Cout y 0 14.8432f

* THE SAME DRIVER INTO A CAPACITOR THAT THE SEARCH SETS
* A voltage-controlled source copies the capacitor's edge onto a copy of the inverter, which
* loads nothing upstream.
Xls1 ls1 ramp vdd 0 sg13g2_inv_1
Xls2 ls2 ls1 vdd 0 sg13g2_inv_1
Xldrv lump ls2 vdd 0 sg13g2_inv_1
Clwire lump 0 3.05275f
Clump lump 0 3f
Ecopy copy 0 lump 0 1
Xlcopy ly copy vdd 0 sg13g2_inv_1
Clout ly 0 14.8432f

* SEARCH
* The path delay runs from 50% of the driver's input to 50% of the inverter's output, and it
* rises with the capacitance. Bisection from 1 to 6 fF halves the bracket ten times, to 4.9 aF,
* and the eleventh run is at the last bracket's middle. Every run is at a fixed 0.1 ps step,
* half the fixed step of the characterisation's decks, and stops at 0.6 ns, after the output's
* edge has passed 50%.
.control
set num_threads=1
let lo = 1e-15
let hi = 6e-15
let runs = 0
while runs < 11
  let mid = (lo + hi) / 2
  alter clump = $&mid
  tran 0.1p 0.6n 0 0.1p
  meas tran p_real trig v(s2) val=0.6 rise=1 targ v(y) val=0.6 rise=1
  meas tran p_lump trig v(ls2) val=0.6 rise=1 targ v(ly) val=0.6 rise=1
  meas tran d_real trig v(s2) val=0.6 rise=1 targ v(pin) val=0.6 fall=1
  meas tran s_real trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1
  meas tran d_lump trig v(ls2) val=0.6 rise=1 targ v(lump) val=0.6 fall=1
  meas tran s_lump trig v(lump) val=0.96 fall=1 targ v(lump) val=0.24 fall=1
  if runs < 10
    if p_lump > p_real
      let hi = mid
    else
      let lo = mid
    end
  end
  let runs = runs + 1
end
let cap_path = mid
let path_error_pct = (p_lump - p_real) / p_real * 100
let delay_error_pct = (d_lump - d_real) / d_real * 100
let slew_error_ps = (s_lump - s_real) * 1e12
print cap_path
print path_error_pct
print delay_error_pct
print slew_error_ps
print runs
.endc

.end
