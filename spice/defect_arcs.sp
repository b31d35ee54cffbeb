* bidex defect timing: ${cell} with ${defect}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

.subckt bidex_cell ${ports}
${devices}
.ends

vdd VDD 0 ${vdd}
vss VSS 0 0
${input_sources}
xcell ${ports} bidex_cell
cload ${output} 0 1f

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
alter cload = ${load}
${alters}
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${pin})=${v_mid} ${input_edge}=1
meas tran v_reach ${extreme} v(${output})
let v_output_end = v(${output})[length(v(${output})) - 1]
if v_reach ${beyond} ${v_mid}
${crossings}
print t_in ${crossing_names} v_reach v_output_end >> result.txt
else
print t_in v_reach v_output_end >> result.txt
end
