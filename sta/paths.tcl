# INPUTS
foreach name {BIDEX_LIBERTY BIDEX_VERILOG BIDEX_TOP BIDEX_SLEW_NS BIDEX_LOAD_PF} {
  if {![info exists ::env($name)]} {
    puts "Error: paths.tcl needs $name in the environment"
    exit 1
  }
}

# LIBRARY AND CHAIN
read_liberty $::env(BIDEX_LIBERTY)
read_verilog $::env(BIDEX_VERILOG)
# Link without black boxes, because a black box would let a cell missing from the library pass with a
# warning and leave its stage out of the path.
if {![link_design -no_black_boxes $::env(BIDEX_TOP)]} {
  puts "Error: link_design $::env(BIDEX_TOP) failed"
  exit 1
}

# PORTS
set inputs [all_inputs]
set outputs [all_outputs]
if {[llength $inputs] != 1 || [llength $outputs] != 1} {
  puts "Error: $::env(BIDEX_TOP) has [llength $inputs] inputs and [llength $outputs] outputs, not one of each"
  exit 1
}
set input [lindex $inputs 0]
set output [lindex $outputs 0]

# CONDITIONS
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(BIDEX_SLEW_NS) $input
set_load $::env(BIDEX_LOAD_PF) $output

# ARRIVALS
foreach edge {rise fall} {
  report_checks -${edge}_from $input -to $output -unconstrained -fields {slew capacitance input_pin} -digits 6
  # Ask for two path ends, so that a stage whose side values OpenSTA did not take as constants shows up
  # as a second output edge.
  set ends [find_timing_paths -${edge}_from $input -to $output -unconstrained \
              -group_path_count 2 -endpoint_path_count 2]
  foreach end $ends {
    switch -- [$end end_transition] {
      "^" { set output_edge rise }
      "v" { set output_edge fall }
      default { set output_edge unknown }
    }
    puts [format "bidex_arrival %s %s %s %s %.9g" [get_full_name $input] $edge [get_full_name $output] \
            $output_edge [expr {[$end data_arrival_time] * 1e9}]]
  }
}
puts "bidex_done"
