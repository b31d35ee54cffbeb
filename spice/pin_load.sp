* bidex pin load: ${cell} pin ${pin} ${what}, driven by ${driver}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
${driver_line}
xcell ${ports} ${cell}
${loads}
${ladder}

.control
set numdgt=12
${runs}
.endc
.end

* RUN
echo "run ${index} ${edge}" >> result.txt
${alters}
tran ${step} ${stop} 0 ${step}
meas tran t_drive when v(driver_in)=${v_mid} ${drive_edge}=1 from=${t_window}
meas tran t_pin when v(${pin})=${v_mid} ${edge}=1 from=${t_window}
${output_crossing}
${ladder_crossings}
print t_drive t_pin ${names} >> result.txt
