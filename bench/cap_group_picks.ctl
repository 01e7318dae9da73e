* cap_group picks

* Preset failing figures
let step1_rise_ps = 1e12
let step1_fall_ps = 1e12
let step2_sep_ps = 1e12
let step2_group_ps = 1e12
let step4_sep_ps = 1e12
let step4_group_ps = 1e12
let dev2_pct = 100
let dev4_pct = 100
let group_ron_cu_pct = 100
let group_float_steady_min_v = -9

* Mark each step that holds one real value inside the window
* A missing vector fails its length test, and a complex one has a magnitude above its real part's.
* The window ends at 100 ps, far below the half period, so a measure that
* caught the wrong edge is refused too.
foreach pick_name one_rise one_fall sep2_rise sep2_fall grp2_rise grp2_fall sep4_rise sep4_fall grp4_rise grp4_fall
  let pick_{$pick_name} = 0
  if length($pick_name) = 1
    if abs($pick_name) = abs(real($pick_name))
      if $pick_name > 0
        if $pick_name < 100e-12
          let pick_{$pick_name} = 1
        end
      end
    end
  end
end

* Report the single pair's step for each edge
if pick_one_rise + pick_one_fall = 2
  let step1_rise_ps = 1e12 * one_rise
  let step1_fall_ps = 1e12 * one_fall
end

* Compare the group of two with two separate pairs, taking the worse edge
if pick_sep2_rise + pick_sep2_fall + pick_grp2_rise + pick_grp2_fall = 4
  let step2_sep_ps = 1e12 * (sep2_rise + sep2_fall) / 2
  let step2_group_ps = 1e12 * (grp2_rise + grp2_fall) / 2
  let dev2_rise = 100 * abs(grp2_rise / sep2_rise - 1)
  let dev2_fall = 100 * abs(grp2_fall / sep2_fall - 1)
  let dev2_pct = dev2_rise
  if dev2_fall > dev2_rise
    let dev2_pct = dev2_fall
  end
end

* Compare the group of four with four separate pairs, taking the worse edge
if pick_sep4_rise + pick_sep4_fall + pick_grp4_rise + pick_grp4_fall = 4
  let step4_sep_ps = 1e12 * (sep4_rise + sep4_fall) / 2
  let step4_group_ps = 1e12 * (grp4_rise + grp4_fall) / 2
  let dev4_rise = 100 * abs(grp4_rise / sep4_rise - 1)
  let dev4_fall = 100 * abs(grp4_fall / sep4_fall - 1)
  let dev4_pct = dev4_rise
  if dev4_fall > dev4_rise
    let dev4_pct = dev4_fall
  end
end

* Take the slower switch, both time constants real and positive
let pick_ron = 0
foreach pick_name ron2_pct ron4_pct
  if length($pick_name) = 1
    if abs($pick_name) = abs(real($pick_name))
      if $pick_name > 0
        let pick_ron = pick_ron + 1
      end
    end
  end
end
if pick_ron = 2
  let group_ron_cu_pct = ron2_pct
  if ron4_pct > ron2_pct
    let group_ron_cu_pct = ron4_pct
  end
end

* Take the lowest shared plate, all four plates valid
let pick_plates = 0
foreach pick_name plate_2a plate_2b plate_4a plate_4b
  if length($pick_name) = 1
    if abs($pick_name) = abs(real($pick_name))
      let pick_plates = pick_plates + 1
    end
  end
end
if pick_plates = 4
  let group_float_steady_min_v = plate_2a
  foreach pick_name plate_2b plate_4a plate_4b
    if $pick_name < group_float_steady_min_v
      let group_float_steady_min_v = $pick_name
    end
  end
end

* Report the picks
print step1_rise_ps
print step1_fall_ps
print step2_sep_ps
print step2_group_ps
print step4_sep_ps
print step4_group_ps
print dev2_pct
print dev4_pct
print group_ron_cu_pct
print group_float_steady_min_v
