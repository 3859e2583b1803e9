* rovit arc {{cell}} {{pin}} {{state}} slew {{slew}} ns at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
{{side_sources}}

* DRIVER AND LOAD
* The input is a B source of time: the rising edge shifted by v(first) and the falling edge by
* v(second), both in ns and altered per load. A PWL source cuts the step at each of its points,
* which tripled an arc run's timepoints; pwl() in a B source sets no breakpoints (design review N17).
Vfirst first 0 0
Vsecond second 0 1
Bin {{pin_node}} 0 v = pwl(time - v(first) * 1e-9, {{rise_points}}) + pwl(time - v(second) * 1e-9, {{fall_points}}) - {{vdd}}
Xdut {{connections}} {{cell}}
Cload {{output_node}} 0 1f

* STEP
* ngspice's truncation error paces the run. At its default reltol the charge tolerance of so small
* a cell is loose enough that only the maximum step bounds it, and a fixed step a thirtieth of the
* output's time scale left the 30 ps output edge of a buffered cell behind a 4 ns input ramp two
* steps wide. With a truncation tolerance a millionth of the current or charge the step follows
* the edges, within 0.32% of a run at a sixteenth of the fixed step (design review N19); trtol
* sets that tolerance and reltol only Newton's (design review N21).
{{step_options}}

.control
set num_threads=1
{{load_steps}}
.endc
.end
