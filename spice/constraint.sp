* bidex constraint search: ${cell} ${table} ${edge}, ${constrained} slew ${constrained_slew} ns, ${related} slew ${related_slew} ns, corner ${corner}, ${start} start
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
set numdgt=15
let full_low = ${full_low}
let full_high = ${full_high}
let pair = ${pair}
let pair_low = ${pair_low}
let pair_high = ${pair_high}
let sub = ${sub}
let sub_low = ${sub_low}
let sub_high = ${sub_high}
let reach = ${reach}
let pulse = ${pulse}
let resolution = ${resolution}
let root_limit = ${root_steps}
let end_step = ${end_step}
let flat_share = ${flat_share}
let flat = 0
let bisect_width = ${bisect_width}
let reference = 0
let t_pause = 0
let v_pause = 0
let settle = ${settle}
let t_settled = 0
let t_edge = 0
let have_low = 0
let have_high = 0
let low = 0
let high = 0
let f_low = 0
let f_high = 0
let scaled_low = 0
let scaled_high = 0
let retained = 0
let width = 0
let width_1 = 0
let width_2 = 0
let root = 0
let down = 0
let phase = 0
let step = 0
while phase lt 6

  * offset of the step
  if phase eq 0
    let offset = ${anchor}
  end
  if phase eq 1
    let offset = pair_high
  end
  if phase eq 2
    let offset = pair_low
  end
  if phase eq 3
    let offset = sub_high
    if down
      let offset = sub_low
    end
  end
  if phase eq 4
    let offset = full_high
    if down
      let offset = full_low
    end
  end
  if phase eq 5
    let width = high - low
    let bisect = 0
    if width gt bisect_width
      let bisect = 1
    end
    if root ge 2
      if width gt width_2 / 2
        let bisect = 1
      end
    end
    if flat
      let bisect = 1
    end
    if bisect
      let offset = (low + high) / 2
    else
      let offset = (low * scaled_high - high * scaled_low) / (scaled_high - scaled_low)
      if offset lt low + end_step
        let offset = low + end_step
      end
      if offset gt high - end_step
        let offset = high - end_step
      end
    end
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
  if v_end ${beyond} v_far
    let v_far = v_end
  end
  let v_start = v(${output})[0]
  let delay = t_out - t_related
  if phase eq 0
${anchor_lines}
  end
${reading}
  echo "step $$&step $$&phase" >> result.txt
  print offset t_related t_out delay reference t_pause v_start v_pause v_end v_far reading passed settle t_settled t_edge stopped >> result.txt

  * record the reading
  if phase lt 5
    if passed
      if have_high eq 0
        let high = offset
        let f_high = reading
        let have_high = 1
      else
        if offset lt high
          let high = offset
          let f_high = reading
        end
      end
    else
      if have_low eq 0
        let low = offset
        let f_low = reading
        let have_low = 1
      else
        if offset gt low
          let low = offset
          let f_low = reading
        end
      end
    end
  end
  if phase eq 5
    let flat = 0
    if passed
      if abs(reading - f_high) le flat_share * abs(f_high)
        let flat = 1
      end
      let high = offset
      let f_high = reading
      let scaled_high = reading
      if retained eq 1
        let scaled_low = scaled_low / 2
      end
      let retained = 1
    else
      if abs(reading - f_low) le flat_share * abs(f_low)
        let flat = 1
      end
      let low = offset
      let f_low = reading
      let scaled_low = reading
      if retained eq 2
        let scaled_high = scaled_high / 2
      end
      let retained = 2
    end
    let width_2 = width_1
    let width_1 = width
    let root = root + 1
  end

  * next step
  let following = 5
  let widen = 0
  if phase eq 0
    let following = 6
    if passed eq reach
      let following = 1
      if pair eq 0
        let down = reach
        let following = 4
      end
    end
  end
  if phase eq 1
    let following = 2
    if passed eq 0
      let down = 0
      let widen = 1
    end
  end
  if phase eq 2
    if passed
      let down = 1
      let widen = 1
    end
  end
  if phase eq 3
    let widen = 2
  end
  if phase eq 4
    if have_low + have_high lt 2
      let following = 6
    end
  end
  if widen gt 0
    let following = 7
    if widen eq 1
      if sub
        if down
          if sub_low lt high
            let following = 3
            if have_low
              if sub_low le low
                let following = 7
              end
            end
          end
        else
          if sub_high gt low
            let following = 3
            if have_high
              if sub_high ge high
                let following = 7
              end
            end
          end
        end
      end
    end
    if following eq 7
      let following = 5
      if have_low + have_high lt 2
        let following = 6
        if down
          if full_low lt high
            let following = 4
          end
        else
          if full_high gt low
            let following = 4
          end
        end
      end
    end
  end
  if phase lt 5
    if pulse
      if passed
        if offset eq full_low
          let following = 6
        end
      end
    end
  end
  if following eq 5
    if phase lt 5
      let scaled_low = f_low
      let scaled_high = f_high
      let retained = 0
      let flat = 0
      let root = 0
    end
    if high - low le resolution
      let following = 6
    end
    if root ge root_limit
      let following = 6
    end
  end
  let phase = following
  let step = step + 1
end
.endc
.end
