* bidex sequential runs: ${cell} ${what}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xcell ${ports} ${cell}
${loads}
${nodesets}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
alter ${load_element} = ${load}
${alters}
${window_stop}
tran ${step} ${stop} 0 ${step}
${window}
meas tran t_in when v(${pin})=${v_mid} ${input_edge}=1 from=${t_window}
${crossings}
meas tran q_supply integ i(vdd) from=${t_window} to=$$&t_end
meas tran q_ground integ i(vss) from=${t_window} to=$$&t_end
meas tran q_input integ i(v${source}) from=${t_window} to=$$&t_end
meas tran q_input_ramp integ i(v${source}) from=${t_start} to=${t_ramp_end}
meas tran i_supply_start find i(vdd) at=${t_window}
meas tran i_ground_start find i(vss) at=${t_window}
meas tran v_output_start find v(${output}) at=${t_window}
let i_supply_end = i(vdd)[length(i(vdd)) - 1]
let i_ground_end = i(vss)[length(i(vss)) - 1]
let v_output_end = v(${output})[length(v(${output})) - 1]
print t_in ${crossing_names} q_supply q_ground q_input q_input_ramp i_supply_start i_ground_start v_output_start i_supply_end i_ground_end v_output_end t_end >> result.txt
