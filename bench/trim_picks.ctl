* trim code choice

* Preset failed codes and no law
let law_4ns = -1
let law_5ns = -1
let law_offset = 0
let law_scale = 0
let law_base = 9
let pick_valid = 0

* Take the two ends only as single positive numbers, code 31 the shorter
if length(d0_code31) = 1
  if length(d0_code0) = 1
    if d0_code31 > 0
      if d0_code0 > d0_code31
        if d0_code0 < 1e-6
          let pick_valid = 1
        end
      end
    end
  end
end

* Fit d0 = offset + scale / (base + code) through the two ends
* The DAC's current is its base of nine units plus the code. The offset is the part of d0 that the
* current does not set, without which the law put the 4 ns code two to three codes too high.
if pick_valid = 1
  let law_scale = (d0_code0 - d0_code31) / (1 / law_base - 1 / (law_base + 31))
  let law_offset = d0_code0 - law_scale / law_base

  * Take the highest code whose d0 is still at or above each target
  * A target at or below the offset is beyond code 31. Clamping to 0 and 30 keeps the code and the next one inside the DAC.
  let pick_target = 4e-9
  let pick_code = 30
  if pick_target > law_offset
    let pick_code = floor(law_scale / (pick_target - law_offset) - law_base)
  end
  if pick_code < 0
    let pick_code = 0
  end
  if pick_code > 30
    let pick_code = 30
  end
  let law_4ns = pick_code
  let pick_target = 5e-9
  let pick_code = 30
  if pick_target > law_offset
    let pick_code = floor(law_scale / (pick_target - law_offset) - law_base)
  end
  if pick_code < 0
    let pick_code = 0
  end
  if pick_code > 30
    let pick_code = 30
  end
  let law_5ns = pick_code
end
