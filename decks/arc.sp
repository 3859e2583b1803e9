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
* The input is a B source of time: the rising edge shifted by v(first) and the falling edge by
* v(second), both in ns and altered per load. A PWL source cuts the step at each of its points,
* which tripled an arc run's timepoints; pwl() in a B source sets no breakpoints, so the maximum
* step alone paces the run (design review N17).
Vfirst first 0 0
Vsecond second 0 1
Bin {{pin_node}} 0 v = pwl(time - v(first) * 1e-9, {{rise_points}}) + pwl(time - v(second) * 1e-9, {{fall_points}}) - {{vdd}}
Xdut {{connections}} {{cell}}
Cload {{output_node}} 0 1f

.control
set num_threads=1
{{load_steps}}
.endc
.end
