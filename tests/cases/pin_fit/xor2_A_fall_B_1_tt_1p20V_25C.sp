* sg13g2_xor2_1 pin A falling with B=1 at tt 1.20 V 25 C: the capacitance that minimises the
* larger of the delay and slew ratios, found by bisection on direct runs

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

.temp 25

* SUPPLY AND IDEAL RAMP
* The ramp rises at 100 ps, 40 ps rail to rail, so the pin falls once.
Vdd vdd 0 1.2
Vb b 0 1.2
Vramp ramp 0 pwl(0 0 100p 0 140p 1.2)

* THE REAL PIN
* sg13g2_inv_1 ports: Y A VDD VSS; sg13g2_xor2_1 ports: X A B VDD VSS.
* The output carries 23.6956 fF, the fanout-of-four load that rovit characterize wrote for this
* pin at this corner point.
Xs1 s1 ramp vdd 0 sg13g2_inv_1
Xs2 s2 s1 vdd 0 sg13g2_inv_1
Xdrv pin s2 vdd 0 sg13g2_inv_1
Xdut x pin b vdd 0 sg13g2_xor2_1
Cout x 0 23.6956f

* THE SAME DRIVER INTO A CAPACITOR THAT THE SEARCH SETS
Xls1 ls1 ramp vdd 0 sg13g2_inv_1
Xls2 ls2 ls1 vdd 0 sg13g2_inv_1
Xldrv lump ls2 vdd 0 sg13g2_inv_1
Clump lump 0 5f

* SEARCH
* The delay ratio is the delay error over 3% of the real delay, the slew ratio the slew error
* over the larger of 5% of the real slew and 2 ps. Both errors rise with the capacitance, so the
* larger of their sizes is least where the two ratios sum to zero. Bisection from 2 to 10 fF
* halves the bracket ten times, to 7.8 aF, and the eleventh run is at the last bracket's middle,
* within 3.9 aF of the balance. Every run is at a fixed 0.1 ps step, half the fixed step of the
* characterisation's decks, and stops at 0.5 ns, after the pin's edge and before the output's
* own edge has ended, which the real pin's delay and slew no longer see.
.control
set num_threads=1
let lo = 2e-15
let hi = 10e-15
let runs = 0
while runs < 11
  let mid = (lo + hi) / 2
  alter clump = $&mid
  tran 0.1p 0.5n 0 0.1p
  meas tran d_real trig v(s2) val=0.6 rise=1 targ v(pin) val=0.6 fall=1
  meas tran s_real trig v(pin) val=0.96 fall=1 targ v(pin) val=0.24 fall=1
  meas tran d_lump trig v(ls2) val=0.6 rise=1 targ v(lump) val=0.6 fall=1
  meas tran s_lump trig v(lump) val=0.96 fall=1 targ v(lump) val=0.24 fall=1
  let slew_scale = 0.05 * s_real
  if slew_scale < 2e-12
    let slew_scale = 2e-12
  end
  let delay_ratio = (d_lump - d_real) / (0.03 * d_real)
  let slew_ratio = (s_lump - s_real) / slew_scale
  if runs < 10
    if delay_ratio + slew_ratio > 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let runs = runs + 1
end
let cap_minimax = mid
let delay_error_pct = (d_lump - d_real) / d_real * 100
let slew_error_ps = (s_lump - s_real) * 1e12
print cap_minimax
print delay_error_pct
print slew_error_ps
print runs
.endc

.end
