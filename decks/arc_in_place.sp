* rovit arc in place {{cell}} {{pin}} {{state}} driver load {{driver_load_pf}} pF at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY
Vdd vdd 0 {vdd}

* IDEAL RAMP, TWO SHAPING STAGES AND THE REFERENCE DRIVER
* The capacitor on the driver output sets the slew of the edge at the pin.
Vramp ramp 0 pwl({{ramp}})
Xshape1 shape1 ramp vdd 0 sg13g2_inv_1
Xshape2 shape2 shape1 vdd 0 sg13g2_inv_1
Xdriver pin shape2 vdd 0 sg13g2_inv_1
Cdriver pin 0 {{driver_load}}

* CELL WITH ITS SIDE INPUTS TIED, AND ITS LOAD
Xdut {{connections}} {{cell}}
Cload out 0 {{load}}

* STEP
* ngspice's truncation error paces the run, with tolerances tight enough that the charge of the
* devices and the loads sets the step; the maximum step is sixteen times the fixed step that
* these decks ran at before (design review N19).
{{step_options}}

* PIN SLEW, DELAY AND OUTPUT TRANSITION, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
