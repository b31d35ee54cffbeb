* bidex sequential playback: ${cell} ${what}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0

* CHAIN
${sources}
xdriver ${ports} ${cell}
cext chain_out 0 1f
xreceiver_chain chain_rx chain_out VDD VSS sg13g2_inv_1
crx_chain chain_rx 0 ${receiver_load}

* PLAYBACK
vplay play_in 0 pwl(0 0 1n 0 2n ${vdd})
xreceiver_play play_rx play_in VDD VSS sg13g2_inv_1
crx_play play_rx 0 ${receiver_load}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
alter cext = ${c_ext}
${alters}
alter @vplay[pwl] = [ ${pwl} ]
tran ${step} ${stop} 0 ${step}
meas tran t_in when v(${pin})=${v_mid} ${input_edge}=1 from=${t_window}
meas tran t_chain when v(chain_rx)=${v_mid} ${receiver_edge}=1 from=${t_window}
meas tran t_play when v(play_rx)=${v_mid} ${receiver_edge}=1 from=${t_window}
print t_in t_chain t_play >> result.txt
