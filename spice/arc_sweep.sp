* bidex arc sweep: ${cell} pin ${pin} when "${when}" (${sense}), corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${side_sources}
vin ${pin} 0 pwl(0 0 1n 0 2n ${vdd})
xcell ${ports} ${cell}
cload ${output} 0 1f

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
alter cload = ${load}
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ]
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${pin})=${v_mid} ${input_edge}=1
${crossings}
meas tran q_supply integ i(vdd)
meas tran q_ground integ i(vss)
meas tran q_input integ i(vin)
meas tran q_input_ramp integ i(vin) from=${t_start} to=${t_end}
let i_supply_start = i(vdd)[0]
let i_ground_start = i(vss)[0]
let v_output_start = v(${output})[0]
let v_output_end = v(${output})[length(v(${output})) - 1]
print t_in ${crossing_names} q_supply q_ground q_input q_input_ramp i_supply_start i_ground_start v_output_start v_output_end >> result.txt
