* rovit pin capacitance within the input edge {{cell}} {{pin}} {{state}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
{{side_sources}}

* DRIVER AND LOAD
Vin {{pin_node}} 0 pwl({{ramp}})
Xdut {{connections}} {{cell}}
Cload {{output_node}} 0 {{load}}

* CHARGE DRAWN THROUGH VIN, 1 V PER FC
* The charge is integrated by the solver itself, because meas integ on i(vin) takes a trapezoid
* across each breakpoint of the PWL edge, where the current steps, and reads a linear capacitor
* about 1% low at an 18.6 ps edge. Rcharge is kept low, because the DC gate leakage through vin
* sets an offset of its current times Rcharge that would take the digits of the charge, and the
* 1 us it gives is far longer than any window.
Fcharge 0 charge Vin 1
Ccharge charge 0 1e-15
Rcharge charge 0 1e9

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
meas tran q_rise_start find v(charge) at={{rise_from}}
meas tran q_rise_end find v(charge) at={{rise_to}}
meas tran q_fall_start find v(charge) at={{fall_from}}
meas tran q_fall_end find v(charge) at={{fall_to}}
let charge_rise = (q_rise_end - q_rise_start) * 1e-15
let charge_fall = (q_fall_end - q_fall_start) * 1e-15
print charge_rise
print charge_fall
meas tran settle_rise find v({{output_node}}) at={{rise_settled}}
meas tran settle_fall find v({{output_node}}) at={{fall_settled}}
.endc
.end
