* bidex loaded start: ${cell}, corner ${corner}, ${label}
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
${waves}
tran ${step} ${stop} 0 ${step}
${lets}
echo "start 0" >> result.txt
print ${names} >> result.txt
.endc
.end
