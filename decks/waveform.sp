* rovit driver waveform {{driver}} slew {{slew}} ns at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.lib cornerMOSlv.lib mos_{{process}}
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND IDEAL RAMP
Vdd vdd 0 {vdd}
Vin in 0 pwl({{ramp}})

* TWO SHAPING STAGES, THE REFERENCE DRIVER AND ITS LOAD, PER EDGE
{{drivers}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
