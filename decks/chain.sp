* rovit chain {{cell}} {{pin}} at {{process}} {{vdd}} V
* models {{digest}} ngspice {{ngspice_version}}
.include {{section}}.lib
.include sg13g2_stdcell.spice
.param vdd={{vdd}}

* START STATE
{{nodesets}}

* SUPPLY AND LAUNCH
Vdd vdd 0 {vdd}
Vin n0 0 pwl({{launch}})

* STAGE: THE CELL, ITS DUMMY FANOUT AND THE WIRE
.subckt stage a y vdd
Xcell {{cell_connections}} {{cell}}
{{dummies}}
Cwire y 0 {{wire_cap}}
.ends

* CHAIN: 1 AND 2 SHAPE THE EDGE, 3 TO 7 ARE MEASURED, 8 LOADS 7
X1 n0 n1 vdd stage
X2 n1 n2 vdd stage
X3 n2 n3 vdd stage
X4 n3 n4 vdd stage
X5 n4 n5 vdd stage
X6 n5 n6 vdd stage
X7 n6 n7 vdd stage
X8 n7 n8 vdd stage
Xlast {{last_connections}} {{cell}}

* ONE RUN PER TEMPERATURE
* Setting up the chain costs about as much as two transients, so every temperature of the
* curve runs in this one start. Set this way, the temperature gave the same delays to the last
* digit as separate .temp decks (nand3 at ff, 1.20 V, -40, 20 and 125 C).
.control
set num_threads=1
{{temperature_runs}}
.endc
.end
