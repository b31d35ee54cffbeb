* bidex input-pin power: ${cell} pin ${pin} when "${when}", corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${side_sources}
vin ${pin} 0 pwl(0 0 1n 0 2n ${vdd})
xcell ${ports} ${cell}
cload ${output} 0 ${load}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ]
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${pin})=${v_mid} ${edge}=1
meas tran q_supply integ i(vdd)
meas tran q_ground integ i(vss)
meas tran v_output_low min v(${output})
meas tran v_output_high max v(${output})
let i_supply_start = i(vdd)[0]
let i_ground_start = i(vss)[0]
let v_output_start = v(${output})[0]
let v_output_end = v(${output})[length(v(${output})) - 1]
print t_in q_supply q_ground v_output_low v_output_high i_supply_start i_ground_start v_output_start v_output_end >> result.txt
