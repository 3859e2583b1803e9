* rovit driver waveform {{driver}} slew {{slew}} ns at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND IDEAL RAMP
Vdd vdd 0 {vdd}
Vin in 0 pwl({{ramp}})

* TWO SHAPING STAGES, THE REFERENCE DRIVER AND ITS LOAD, PER EDGE
{{drivers}}

* STEP
* ngspice's truncation error paces the run, as in decks/arc.sp (design review N22).
{{step_options}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
.endc
.end
