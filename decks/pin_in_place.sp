* rovit pin in place {{cell}} {{pin}} {{state}} run {{run}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY
Vdd vdd 0 {vdd}

* IDEAL RAMP, TWO SHAPING STAGES AND THE DRIVER
Vramp ramp 0 pwl({{ramp}})
Xshape1 shape1 ramp vdd 0 sg13g2_inv_1
Xshape2 shape2 shape1 vdd 0 sg13g2_inv_1
Xdriver pin shape2 vdd 0 sg13g2_inv_1

* DRIVER LOAD
* Run a is the real pin with its side inputs tied and its output loaded; run b is the written
* capacitance of that pin. Both carry the chain's wire beside the pin, as a net of a path does.
{{driver_load}}

* STEP
* ngspice's truncation error paces the run, with tolerances tight enough that the charge of the
* devices and the loads sets the step; the maximum step is sixteen times the fixed step that
* these decks ran at before (design review N19).
{{step_options}}

* DRIVER DELAY AND PIN SLEW, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
