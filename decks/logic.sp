* rovit logic {{cell}} at {{process}} {{vdd}} V
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.param vdd={{vdd}}

* SUPPLY
Vdd vdd 0 {vdd}

* ONE CELL PER INPUT STATE, OUTPUTS UNLOADED
{{instances}}

* ONE OPERATING POINT PER TEMPERATURE
.control
set num_threads=1
{{temperature_runs}}
.endc
.end
