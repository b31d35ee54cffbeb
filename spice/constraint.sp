* bidex constraint search: ${cell} ${table} ${edge}, ${constrained} slew ${constrained_slew} ns, ${related} slew ${related_slew} ns, corner ${corner}
.lib "${models}" ${section}
.include "${netlist}"
.temp ${temp}
.options itl1=200 itl4=50

vdd VDD 0 ${vdd}
vss VSS 0 0
${sources}
xcell ${ports} ${cell}
${loads}

.control
set numdgt=12
let low = ${low}
let high = ${high}
let reference = 0
let passed_high = 0
let step = -2
while step lt ${steps}
  let offset = (low + high) / 2
  if step eq -2
    let offset = high
  end
  if step eq -1
    let offset = low
  end
${timing}
  tran ${time_step} $$&t_stop 0 ${time_step}
${crossing}
  meas tran v_far ${far} v(${output}) from=$$&t_from to=$$&t_stop
  let v_end = v(${output})[length(v(${output})) - 1]
  let delay = t_out - t_related
  if step eq -2
    let reference = delay
  end
${rule}
  echo "step $$&step" >> result.txt
  print offset t_related t_out delay reference v_end v_far passed >> result.txt
  if step eq -2
    let passed_high = passed
  end
  if step eq -1
    if passed eq passed_high
      let step = ${steps}
    end
  end
  if step ge 0
    if passed
      let high = offset
    else
      let low = offset
    end
  end
  let step = step + 1
end
.endc
.end
