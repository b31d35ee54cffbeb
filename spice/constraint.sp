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
let full_low = ${full_low}
let full_high = ${full_high}
let low = ${low}
let high = ${high}
let sub = ${sub}
let levels = ${levels}
let reach = ${reach}
let reference = 0
let settle = ${settle}
let t_settled = 0
let t_edge = 0
let anchor_passed = 0
let top_passed = 0
let left = 0
let phase = 0
let step = 0
while phase lt 5
  let offset = (low + high) / 2
  if phase eq 0
    let offset = ${anchor}
  end
  if phase eq 1
    let offset = high
  end
  if phase eq 2
    let offset = low
  end
  if phase eq 3
    let offset = ${other}
  end
${timing}

  * decide early
  let stopped = 0
  if phase gt 0
${stops}
  end
  tran ${time_step} $$&t_stop 0 ${time_step}
  let t_end = time[length(time) - 1]
  if t_end lt t_stop - ${half_step}
${decide}
  end
  delete all

  * measure
${crossing}
  meas tran v_far ${far} v(${output}) from=$$&t_from to=$$&t_end
  let v_end = v(${output})[length(v(${output})) - 1]
  let delay = t_out - t_related
  if phase eq 0
${anchor_lines}
  end
${rule}
  echo "step $$&step $$&phase" >> result.txt
  print offset t_related t_out delay reference v_end v_far passed settle t_settled t_edge stopped >> result.txt

  * next step
  if phase eq 4
    if passed
      let high = offset
    else
      let low = offset
    end
    let left = left - 1
    if left eq 0
      let phase = 5
    end
  end
  if phase eq 3
    let phase = 5
    if passed ne anchor_passed
      if anchor_passed eq reach
        let low = full_low
        let high = full_high
        let left = ${steps}
        let phase = 4
      end
    end
  end
  if phase eq 2
    let phase = 3
    let low = full_low
    let high = full_high
    if top_passed
      if passed eq 0
        let low = ${sub_low}
        let high = ${sub_high}
        let left = levels
        let phase = 4
      end
    end
  end
  if phase eq 1
    let top_passed = passed
    let phase = 2
  end
  if phase eq 0
    let anchor_passed = passed
    let phase = 3
    if sub
      if passed eq reach
        let phase = 1
      end
    end
  end
  let step = step + 1
end
.endc
.end
