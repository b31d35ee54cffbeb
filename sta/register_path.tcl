# INPUTS
foreach name {BIDEX_LIBERTY BIDEX_VERILOG BIDEX_TOP BIDEX_SLEW_NS BIDEX_LOAD_PF BIDEX_CLOCK BIDEX_LAUNCH BIDEX_CAPTURE BIDEX_PERIOD_NS} {
  if {![info exists ::env($name)]} {
    puts "Error: register_path.tcl needs $name in the environment"
    exit 1
  }
}

# LIBRARY AND DESIGN
read_liberty $::env(BIDEX_LIBERTY)
read_verilog $::env(BIDEX_VERILOG)
if {![link_design -no_black_boxes $::env(BIDEX_TOP)]} {
  puts "Error: link_design $::env(BIDEX_TOP) failed"
  exit 1
}

# CLOCK AND PORTS
# The clock is ideal with the grid slew at every flip-flop, as the ngspice deck drives it.
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period $::env(BIDEX_PERIOD_NS) [get_ports $::env(BIDEX_CLOCK)]
set_clock_transition $::env(BIDEX_SLEW_NS) [get_clocks clk]
foreach port [all_outputs] {
  set_load $::env(BIDEX_LOAD_PF) $port
}

# ARRIVALS AT THE CAPTURING D PIN
set launch [get_pins $::env(BIDEX_LAUNCH)]
set capture [get_pins $::env(BIDEX_CAPTURE)]
foreach edge {rise fall} {
  report_checks -through $launch -${edge}_to $capture -path_delay max -fields {slew capacitance input_pin} -digits 6
  set ends [find_timing_paths -through $launch -${edge}_to $capture -path_delay max -group_path_count 2 \
              -endpoint_path_count 2]
  foreach end $ends {
    puts [format "bidex_register %s %.9g %.9g %.9g" $edge [expr {[$end data_arrival_time] * 1e9}] \
            [expr {[$end data_required_time] * 1e9}] [expr {[$end slack] * 1e9}]]
  }
}
puts "bidex_done"
