* rovit pin capacitance fit {{cell}} {{pin}} {{state}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY AND SIDE INPUTS
Vdd vdd 0 {vdd}
{{side_sources}}

* IDEAL RAMP
* The pin falls first, then rises. Every branch below takes it through two shaping stages and
* the reference driver, each branch through copies of its own, so that no branch loads another.
Vramp ramp 0 pwl({{ramp}})

* BRANCH 0: THE REAL PIN
* The side inputs are tied and the output is loaded like a fanout of four of the pin.
Xs1_0 s1_0 ramp vdd 0 sg13g2_inv_1
Xs2_0 s2_0 s1_0 vdd 0 sg13g2_inv_1
Xdrv_0 {{pin_node}} s2_0 vdd 0 sg13g2_inv_1
Xdut {{connections}} {{cell}}
Cout {{output_node}} 0 {{output_load}}

* BRANCHES 1 TO {{ladder_size}}: THE LADDER OF CAPACITORS
{{ladder}}

* STEP
* ngspice's truncation error paces the run, with the tolerances of the arc decks.
{{step_options}}

* DRIVER DELAY AND PIN SLEW OF EVERY BRANCH, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
.endc
.end
