set library $::env(BIDEX_LIBERTY)
set netlist $::env(BIDEX_NETLIST)
set design $::env(BIDEX_DESIGN)
set depth $::env(BIDEX_DEPTH)
set rtl [file join [file dirname [info script]] $design.v]

# GATE SIDE
# The Liberty is read without -lib, so that each cell, its ff group included, becomes a module.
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
# Both sides start from zero and the asynchronous reset is sampled at the clock, so the proof is by temporal
# induction up to the stated depth, and a proof that needs more is undecided.
yosys miter -equiv -flatten -make_outputs gold gate miter
yosys hierarchy -top miter
yosys async2sync
yosys sat -verify -tempinduct -prove trigger 0 -set-init-zero -seq 1 -maxsteps $depth -show-ports miter
