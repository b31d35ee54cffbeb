* bidex leakage per input state: ${cell}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd VDD 0 ${vdd}
vss VSS 0 0
${input_sources}
xcell ${ports} ${cell}

.control
set numdgt=12
${states}
.endc
.end

* STATE
echo "state ${index} ${pattern}" >> result.txt
${alters}
op
let i_supply = i(vdd)
let v_output = v(${output})
${input_currents}
print i_supply v_output ${input_names} >> result.txt
