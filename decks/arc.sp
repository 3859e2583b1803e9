* rovit arc {{cell}} {{pin}} {{state}} slew {{slew}} ns at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.lib cornerMOSlv.lib mos_{{process}}
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
{{side_sources}}

* DRIVER AND LOAD
Vin {{pin_node}} 0 pwl(0 0 1n 0)
Xdut {{connections}} {{cell}}
Cload {{output_node}} 0 1f

.control
set num_threads=1
{{load_steps}}
.endc
.end
