set library $::env(BIDEX_LIBERTY)
set netlist $::env(BIDEX_NETLIST)
set design $::env(BIDEX_DESIGN)
set rtl [file join [file dirname [info script]] $design.v]

# GATE SIDE
# The Liberty is read without -lib, so that each cell becomes a module built from its function.
yosys read_liberty $library
yosys read_verilog $netlist
yosys rename $design gate
yosys hierarchy -check -top gate
yosys flatten

# GOLD SIDE
yosys read_verilog $rtl
yosys proc
yosys rename $design gold

# MITER
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove trigger 0 -show-ports miter
