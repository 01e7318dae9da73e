* trim figures

* Preset failing figures
let d0_min_ns = 1e6
let d0_max_ns = 0
let code_4ns = -1
let code_5ns = -1
let lsb_4ns_ps = 1e6
let lsb_5ns_ps = 1e6
let d0_4ns_ns = -1
let d0_4ns_next_ns = -1
let d0_5ns_ns = -1
let d0_5ns_next_ns = -1
let figure_slots = 0

* Read the eight slots only when both tables are whole and below 1 us
* Slots hold codes 31 and 0, the law's code near 4 ns and the next one, the same near 5 ns,
* then the code that shifts each pair by one.
if length(slot_codes) = 8
  if length(slot_d0) = 8
    if vecmax(slot_d0) < 1e-6
      let figure_slots = 1
    end
  end
end

* Take the two ends at their own codes
if figure_slots = 1
  if slot_codes[0] = 31
    if slot_d0[0] > 0
      let d0_min_ns = 1e9 * slot_d0[0]
    end
  end
  if slot_codes[1] = 0
    if slot_d0[1] > 0
      let d0_max_ns = 1e9 * slot_d0[1]
    end
  end

  * Take the shifted pair near 4 ns where the shift code joins the law's pair
  let figure_low = 2
  let figure_high = 3
  if slot_codes[6] >= 0
    if slot_codes[6] = slot_codes[2] - 1
      let figure_low = 6
      let figure_high = 2
    end
    if slot_codes[6] = slot_codes[3] + 1
      let figure_low = 3
      let figure_high = 6
    end
  end

  * Take its coarse LSB from a code and the next one
  * A step that does not shorten d0 fails, since no fine range covers it.
  if slot_codes[figure_low] >= 0
    if slot_codes[figure_high] = slot_codes[figure_low] + 1
      let code_4ns = slot_codes[figure_low]
      if slot_d0[figure_low] > 0
        let d0_4ns_ns = 1e9 * slot_d0[figure_low]
      end
      if slot_d0[figure_high] > 0
        let d0_4ns_next_ns = 1e9 * slot_d0[figure_high]
      end
      if slot_d0[figure_low] > slot_d0[figure_high]
        if slot_d0[figure_high] > 0
          let lsb_4ns_ps = 1e12 * (slot_d0[figure_low] - slot_d0[figure_high])
        end
      end
    end
  end

  * Take the shifted pair near 5 ns the same way
  let figure_low = 4
  let figure_high = 5
  if slot_codes[7] >= 0
    if slot_codes[7] = slot_codes[4] - 1
      let figure_low = 7
      let figure_high = 4
    end
    if slot_codes[7] = slot_codes[5] + 1
      let figure_low = 5
      let figure_high = 7
    end
  end
  if slot_codes[figure_low] >= 0
    if slot_codes[figure_high] = slot_codes[figure_low] + 1
      let code_5ns = slot_codes[figure_low]
      if slot_d0[figure_low] > 0
        let d0_5ns_ns = 1e9 * slot_d0[figure_low]
      end
      if slot_d0[figure_high] > 0
        let d0_5ns_next_ns = 1e9 * slot_d0[figure_high]
      end
      if slot_d0[figure_low] > slot_d0[figure_high]
        if slot_d0[figure_high] > 0
          let lsb_5ns_ps = 1e12 * (slot_d0[figure_low] - slot_d0[figure_high])
        end
      end
    end
  end
end
