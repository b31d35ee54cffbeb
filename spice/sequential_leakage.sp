* bidex sequential state nodes: ${cell}, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xcell ${ports} ${cell}

.control
set numdgt=12
${states}
.endc
.end

* STATE
echo "state ${index} ${label}" >> result.txt
${alters}
tran ${step} ${stop} 0 ${step}
${lets}
print ${names} >> result.txt
