* bidex DC patterns: ${cell} with ${defect}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.param rshort=${rshort}
.options itl1=500 itl6=200

* Each pattern and starting state has its own copy of the cell, because alter cannot change a .nodeset.
.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${copies}
${nodesets}

.control
set numdgt=12
${resistances}
.endc
.end

* RESISTANCE
${alter}
op
echo "resistance ${index} ${value}" >> result.txt
${lets}
print ${names} >> result.txt
