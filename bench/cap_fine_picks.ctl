* cap_fine picks

* Preset failing figures
let step_rise_ps = 1e12
let step_fall_ps = 1e12
let tap_rise_ps = 1e12
let tap_fall_ps = 1e12
let step_diff_pct = 100
let ratio_rise = 0
let ratio_fall = 0
let ratio_min = 0
let ratio_max = 1e6
let float_steady_min_v = -9
let float_first_min_v = -9

* Count the steps that hold one real value inside the window
* A missing vector fails its length test, and a complex one has a magnitude above its real part's.
* The window ends at 100 ps, far below the half period, so a measure that
* caught the wrong edge is refused too.
let pick_steps = 0
foreach pick_name step_rise step_fall tap_rise tap_fall
  if length($pick_name) = 1
    if abs($pick_name) = abs(real($pick_name))
      if $pick_name > 0
        if $pick_name < 100e-12
          let pick_steps = pick_steps + 1
        end
      end
    end
  end
end

* Report the steps, their symmetry and the ratios once all four are valid
if pick_steps = 4
  let step_rise_ps = 1e12 * step_rise
  let step_fall_ps = 1e12 * step_fall
  let tap_rise_ps = 1e12 * tap_rise
  let tap_fall_ps = 1e12 * tap_fall
  let step_diff_pct = 100 * abs(step_rise - step_fall) / ((step_rise + step_fall) / 2)
  let ratio_rise = step_rise / tap_rise
  let ratio_fall = step_fall / tap_fall
  let ratio_min = ratio_rise
  let ratio_max = ratio_fall
  if ratio_fall < ratio_rise
    let ratio_min = ratio_fall
    let ratio_max = ratio_rise
  end
end

* Take the lower plate of each window, both plates valid
let pick_plates = 0
foreach pick_name plate_a_first plate_b_first plate_a_steady plate_b_steady
  if length($pick_name) = 1
    if abs($pick_name) = abs(real($pick_name))
      let pick_plates = pick_plates + 1
    end
  end
end
if pick_plates = 4
  let float_first_min_v = plate_a_first
  if plate_b_first < plate_a_first
    let float_first_min_v = plate_b_first
  end
  let float_steady_min_v = plate_a_steady
  if plate_b_steady < plate_a_steady
    let float_steady_min_v = plate_b_steady
  end
end

* Report the picks
print tap_rise_ps
print tap_fall_ps
print step_rise_ps
print step_fall_ps
print step_diff_pct
print ratio_rise
print ratio_fall
print ratio_min
print ratio_max
print float_steady_min_v
print float_first_min_v
