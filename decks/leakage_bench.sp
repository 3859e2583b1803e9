* rovit leakage bench {{cell}} {{state}} at {{corner}}
* models {{digest}} ngspice {{ngspice_version}}
.include mos_{{process}}.lib
.include sg13g2_stdcell.spice
.temp {{temp}}
.param vdd={{vdd}}

* SUPPLY RISING FROM 0 V
* The state is reached by the transient itself rather than taken from an operating point. The
* charge of the rise is spread over the whole window, which is long enough to keep it small.
Vdd vdd 0 pwl(0 0 {{rise}} {vdd})

* CELL HELD IN ITS STATE, OUTPUT UNLOADED
Xdut {{connections}} {{cell}}

.control
set num_threads=1
tran {{step}} {{window}}
meas tran supply_mean avg i(vdd) from=0 to={{window}}
meas tran supply_late avg i(vdd) from={{half}} to={{window}}
let mean_current = -supply_mean
let late_current = -supply_late
print mean_current
print late_current
.endc
.end
