* bidex timed path: chain ${chain} from ${input} to ${output}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
vin ${input} 0 pwl(0 0 1n 0 2n ${vdd})
${instances}
cload ${output} 0 ${load}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${input_edge} ${output_edge}" >> result.txt
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ]
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${input})=${v_mid} ${input_edge}=1
meas tran t_out when v(${output})=${v_mid} ${output_edge}=1
print t_in t_out >> result.txt
