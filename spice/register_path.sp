* bidex register path: ${chain} from ${launch} to ${capture}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
vclock ${clock} 0 pwl(0 0 1 0)
vdata ${data} 0 pwl(0 0 1 0)
${instances}
${loads}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${launch_edge} ${capture_edge}" >> result.txt
alter @vclock[pwl] = [ ${clock_pwl} ]
alter @vdata[pwl] = [ ${data_pwl} ]
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${clock})=${v_mid} rise=1 from=${t_from}
meas tran t_out when v(${capture_data})=${v_mid} ${capture_edge}=1 from=${t_from}
print t_in t_out >> result.txt
