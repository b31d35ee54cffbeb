* bidex receiver input charge: sg13g2_inv_1, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}

vdd VDD 0 ${vdd}
vss VSS 0 0
vin A 0 pwl(0 0 1n 0 2n ${vdd})
xreceiver Y A VDD VSS sg13g2_inv_1
cload Y 0 ${receiver_load}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "edge ${index} ${edge}" >> result.txt
alter @vin[pwl] = [ 0 ${v_start} ${t_start} ${v_start} ${t_end} ${v_end} ]
tran ${step} ${stop} 0 ${step}
meas tran q_input integ i(vin)
print q_input >> result.txt
