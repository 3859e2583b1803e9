# Interpolated delay and slew of every timing arc at each point of a list, one ARC line each:
# ARC|point|cond|from edge|to edge|delay s|report_dcalc delay|report_dcalc slew
read_liberty $env(ROVIT_LIBERTY)
read_verilog $env(ROVIT_VERILOG)
link_design rovit_unseen

set points [open $env(ROVIT_POINTS) r]
while {[gets $points line] >= 0} {
  if {[string trim $line] eq ""} { continue }
  lassign $line id instance pin output slew load
  set_input_transition $slew [get_ports ${instance}_${pin}]
  set_load $load [get_ports ${instance}_${output}]

  # report_dcalc lists the arcs in the order of get_timing_edges
  sta::redirect_string_begin
  report_dcalc -from $instance/$pin -to $instance/$output -digits 6
  set text [sta::redirect_string_end]
  set reported_delays [regexp -all -inline -line {^Delay = (\S+)$} $text]
  set reported_slews [regexp -all -inline -line {^Slew = (\S+)$} $text]

  set k 0
  foreach edge [get_timing_edges -from $instance/$pin -to $instance/$output] {
    foreach arc [$edge timing_arcs] {
      set delay [lindex [$edge arc_delays $arc] 0]
      set reported_delay [lindex $reported_delays [expr {2 * $k + 1}]]
      set reported_slew [lindex $reported_slews [expr {2 * $k + 1}]]
      puts "ARC|$id|[$edge cond]|[$arc from_edge]|[$arc to_edge]|$delay|$reported_delay|$reported_slew"
      incr k
    }
  }
  puts "END|$id|$k"
}
close $points
