* bidex pattern pairs: ${cell} with ${defect} at ${resistance} Ohm, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=500 itl4=50

* Each candidate pair has its own copy of the cell and its own sources, so the models load once per defect.
.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${copies}

.control
set numdgt=12
tran ${step} ${stop} 0 ${step}
${measures}
echo "pairs ${count}" >> result.txt
print ${names} >> result.txt
.endc
.end
