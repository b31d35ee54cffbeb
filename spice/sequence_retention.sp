* bidex retention: ${cell} with ${defect} at ${resistance} Ohm, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=500 itl4=50

* Each starting state and clock phase has its own copy of the cell and its own sources.
.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${copies}

.control
set numdgt=12
tran ${step} ${stop} 0 ${largest}
${measures}
echo "retention 0 ${resistance}" >> result.txt
print ${names} >> result.txt
.endc
.end
