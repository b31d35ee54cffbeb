* bidex UDFM check: ${cell} with ${defect} at ${resistance} Ohm, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=500 itl6=200

.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${input_sources}
xcell ${ports} bidex_cell

.control
set numdgt=12
${tests}
.endc
.end

* TEST
echo "test ${index} ${pattern}" >> result.txt
${alters}
op
let v_output = v(${output})
print v_output >> result.txt
