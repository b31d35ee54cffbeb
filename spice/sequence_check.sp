* bidex UDFM sequence check: ${cell} with ${defect} at ${resistance} Ohm, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=500 itl4=50

.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xcell ${ports} bidex_cell

.control
set numdgt=12
tran ${step} ${stop} 0 ${largest}
${measures}
echo "test 0" >> result.txt
print ${names} >> result.txt
.endc
.end
