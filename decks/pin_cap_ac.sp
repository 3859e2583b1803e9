* rovit small-signal pin capacitance {{cell}} {{pin}} {{state}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.lib cornerMOSlv.lib mos_{{process}}
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
{{side_sources}}

* BIASED INPUT AND LOAD
Vin {{pin_node}} 0 dc 0 ac 1
Xdut {{connections}} {{cell}}
Cload {{output_node}} 0 {{load}}

.control
set num_threads=1
{{bias_steps}}
.endc
.end
