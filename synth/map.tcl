set library $::env(BIDEX_LIBERTY)
set netlist $::env(BIDEX_NETLIST)
set design $::env(BIDEX_DESIGN)
set rtl [file join [file dirname [info script]] $design.v]

# READ
yosys read_liberty -lib $library
yosys read_verilog $rtl

# MAP
yosys synth -top $design
yosys dfflibmap -liberty $library
yosys abc -liberty $library
yosys opt_clean -purge
yosys hierarchy -check
yosys check -assert

# WRITE
# The netlist is written with -noexpr so that a cell left unmapped shows as an instance and not as an expression.
yosys write_verilog -noattr -noexpr $netlist
yosys stat -liberty $library
