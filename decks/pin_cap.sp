* rovit pin capacitance within the input edge {{cell}} {{pin}} {{state}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.lib cornerMOSlv.lib mos_{{process}}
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

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
meas tran charge_rise integ i(vin) from={{rise_from}} to={{rise_to}}
meas tran charge_fall integ i(vin) from={{fall_from}} to={{fall_to}}
meas tran settle_rise find v({{output_node}}) at={{rise_settled}}
meas tran settle_fall find v({{output_node}}) at={{fall_settled}}
.endc
.end
