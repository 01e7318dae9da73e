* tap_mux picks

* Preset failing values
let wrong_outputs = 999
let settle_ps = 1e6
let glitch_pct = 1e3
let gate_delay_ps = 1e6
let path_diff_ps = 1e6
let hold_high_v = 9
let hold_low_v = -9

* Count decoder outputs at the wrong level, a missing level counting as wrong
* A level passes only by meeting its threshold, so a nan counts as wrong.
let pick_holds = length(en_codes)
let pick_wrong = 7 * pick_holds
if length(en_levels) eq 7 * pick_holds
  let pick_wrong = 0
  let pick_hold = 0
  repeat $&pick_holds
    foreach pick_output 0 1 2 3 4 5 6
      let pick_level = en_levels[7 * pick_hold + $pick_output]
      let pick_right = 0
      if en_codes[pick_hold] gt $pick_output
        if pick_level ge 0.9 * supply
          let pick_right = 1
        end
      else
        if pick_level le 0.1 * supply
          let pick_right = 1
        end
      end
      let pick_wrong = pick_wrong + 1 - pick_right
    end
    let pick_hold = pick_hold + 1
  end
end
if pick_holds gt 0
  let wrong_outputs = pick_wrong
end

* Count the outputs that each code change should and should not move
let pick_moving = 0
let pick_hold = 1
let pick_changes = pick_holds - 1
repeat $&pick_changes
  let pick_moving = pick_moving + abs(en_codes[pick_hold] - en_codes[pick_hold - 1])
  let pick_hold = pick_hold + 1
end
let pick_steady = 7 * pick_changes - pick_moving

* Take the latest crossing of a moving output, every entry present and non-negative
let pick_best = -1
let pick_valid = 0
let pick_index = 0
repeat $&pick_moving
  let pick_value = settle_delays[pick_index]
  if pick_value ge 0
    let pick_valid = pick_valid + 1
    if pick_value gt pick_best
      let pick_best = pick_value
    end
  end
  let pick_index = pick_index + 1
end
if pick_moving gt 0
  if length(settle_delays) eq pick_moving
    if pick_valid eq pick_moving
      let settle_ps = 1e12 * pick_best
    end
  end
end

* Take the largest swing of a steady output
let pick_best = -1
let pick_valid = 0
let pick_index = 0
repeat $&pick_steady
  let pick_value = glitch_swings[pick_index]
  if pick_value ge 0
    let pick_valid = pick_valid + 1
    if pick_value gt pick_best
      let pick_best = pick_value
    end
  end
  let pick_index = pick_index + 1
end
if pick_steady gt 0
  if length(glitch_swings) eq pick_steady
    if pick_valid eq pick_steady
      let glitch_pct = 100 * pick_best / supply
    end
  end
end

* Take the slowest gate edge, each of the four measured
compose pick_delays values 1 1 1 1
let pick_delays[0] = sut_rise
let pick_delays[1] = sut_fall
let pick_delays[2] = loop_rise
let pick_delays[3] = loop_fall
let pick_best = -1
let pick_valid = 0
let pick_index = 0
repeat 4
  let pick_value = pick_delays[pick_index]
  if pick_value ge 0
    if pick_value lt 1e-6
      let pick_valid = pick_valid + 1
      if pick_value gt pick_best
        let pick_best = pick_value
      end
    end
  end
  let pick_index = pick_index + 1
end
if pick_valid eq 4
  let gate_delay_ps = 1e12 * pick_best

  * Take the larger mismatch of the sut and loop paths, edge by edge
  let pick_rise = abs(pick_delays[0] - pick_delays[2])
  let pick_fall = abs(pick_delays[1] - pick_delays[3])
  let path_diff_ps = 1e12 * pick_rise
  if pick_fall gt pick_rise
    let path_diff_ps = 1e12 * pick_fall
  end
end

* Take the extremes of line_in inside the hold window
* Samples outside the window are pushed past the opposite extreme so they never win.
if length(hold_wave) eq length(hold_mask)
  if mean(hold_mask) gt 0
    let hold_high_v = vecmax(hold_wave * hold_mask - 9 * (1 - hold_mask))
    let hold_low_v = vecmin(hold_wave * hold_mask + 9 * (1 - hold_mask))
  end
end

* Report the picks
print wrong_outputs
print settle_ps
print glitch_pct
print gate_delay_ps
print path_diff_ps
print hold_high_v
print hold_low_v
