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
* The side inputs are tied and the output is loaded like a fanout of four of the pin. Every net
* that a driver drives here carries the chain's wire, as a net of a path does.
Xs1_0 s1_0 ramp vdd 0 sg13g2_inv_1
Xs2_0 s2_0 s1_0 vdd 0 sg13g2_inv_1
Xdrv_0 {{pin_node}} s2_0 vdd 0 sg13g2_inv_1
Cwire_0 {{pin_node}} 0 {{wire}}
Xdut {{connections}} {{cell}}
Cout {{output_node}} 0 {{output_load}}

* BRANCHES 1 TO {{ladder_size}}: THE LADDER OF CAPACITORS
* Behind each capacitor a voltage-controlled source copies its edge, unloaded, onto a copy of the
* cell in the same side state with the same output load. The copy sees the edge as a table's
* ideal source does, so the cell's own Miller charge never reaches the ladder's net.
{{ladder}}

* STEP
* ngspice's truncation error paces the run, with the tolerances of the arc decks.
{{step_options}}

* DRIVER DELAY, PIN SLEW AND PATH DELAY OF EVERY BRANCH, FALLING PIN EDGE FIRST
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
.endc
.end
