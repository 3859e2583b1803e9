# Path of each launch edge at n0 through the chain, one line per point, and the load of every chain net:
# NET|net|total F|pins F|wire F
# PATH|launch|paths found, then POINT|launch|pin|edge|arrival s|slew s per point, then END|launch|points
read_liberty $env(ROVIT_LIBERTY)
read_verilog $env(ROVIT_VERILOG)
link_design rovit_chain
read_sdc $env(ROVIT_SDC)

# ARCS OF THE TIED SIDE STATE
# OpenSTA 3.1 disables the arcs that the tied side inputs make false, but its delay calculator
# still merges their slews into the output pin: on an xor2 chain with B tied low the falling net
# took the 231 ps slew of the B=1 arc, which no input edge of the chain drives, against 119 ps
# from the live arc. Every edge from the chain pin to the output other than the one live
# conditional edge is therefore disabled outright, on every instance of the cell. A cell with no
# side input has no conditional edge and keeps its one edge.
set kept 0
set dropped 0
foreach cell [get_cells -filter "ref_name == $env(ROVIT_CELL)"] {
  set name [get_full_name $cell]
  set edges [get_timing_edges -from [get_pins $name/$env(ROVIT_PIN)] -to [get_pins $name/$env(ROVIT_OUTPUT)]]
  set live {}
  foreach edge $edges {
    if {[$edge cond] ne "" && ![$edge is_disabled_constant]} { lappend live $edge }
  }
  if {[llength $live] > 1} {
    puts "ARCS|error|$name has [llength $live] live conditional edges"
    continue
  }
  foreach edge $edges {
    if {[llength $live] == 1 && $edge ne [lindex $live 0]} {
      set_disable_timing $edge
      incr dropped
    }
  }
  incr kept
}
puts "ARCS|[llength [get_cells -filter "ref_name == $env(ROVIT_CELL)"]]|$kept|$dropped"

# NET LOADS
set scene [sta::cmd_scene]
foreach name $env(ROVIT_NETS) {
  set net [get_nets $name]
  puts "NET|$name|[$net capacitance $scene max]|[$net pin_capacitance $scene max]|[$net wire_capacitance $scene max]"
}

# PATHS
# Two paths per launch are asked for, so that a second path through an arc that the tied side
# inputs should have disabled shows up instead of hiding behind the worst one.
foreach launch {rise fall} {
  set ends [find_timing_paths -unconstrained -${launch}_from [get_ports n0] \
              -through [get_pins $env(ROVIT_FIRST)] -through [get_pins $env(ROVIT_LAST)] \
              -to [get_ports out] -group_path_count 2 -endpoint_path_count 2]
  puts "PATH|$launch|[llength $ends]"
  set count 0
  foreach path_end $ends {
    foreach point [get_property $path_end points] {
      set pin [get_property $point pin]
      set edge [$point edge]
      set vertex [lindex [$pin vertices] 0]
      set slew [$vertex slew [expr {$edge eq "^" ? "rise" : "fall"}] max]
      puts "POINT|$launch|[get_full_name $pin]|$edge|[$point arrival]|$slew"
      incr count
    }
  }
  puts "END|$launch|$count"
}
