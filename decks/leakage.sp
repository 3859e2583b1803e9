* rovit leakage {{cell}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* ONE CELL PER INPUT STATE, EACH ON ITS OWN SUPPLY, OUTPUTS UNLOADED
* Inputs at 1 are tied to their own instance's supply, so its current holds their gate leakage too.
{{instances}}

* CURRENT DRAWN FROM EACH SUPPLY
.control
set num_threads=1
op
{{currents}}
.endc
.end
