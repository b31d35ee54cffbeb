* bidex UDFM pair check: ${cell} with ${defect} at ${resistance} Ohm, corner ${corner}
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
tran ${step} ${stop} 0 ${step}
meas tran v_output find v(${output}) at=${read_at}
echo "test 0" >> result.txt
print v_output >> result.txt
.endc
.end
