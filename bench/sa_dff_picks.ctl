* sa_dff picks

* Preset failing figures
let offset_ps = 1000
let sense_lead = -1
let sense_lag = 1
let sense_pin_lead = -1
let sense_pin_lag = 1
let clk_q_ps = 1e12

* Read each comparison as 1, 0, or -1 where q and qb have not both left the middle third
let step_decision = 2 * (step_q gt 0.8 * supply) * (step_qb lt 0.2 * supply) + (step_q lt 0.2 * supply) * (step_qb gt 0.8 * supply) - 1
let lead_decision = 2 * (lead_q gt 0.8 * supply) * (lead_qb lt 0.2 * supply) + (lead_q lt 0.2 * supply) * (lead_qb gt 0.8 * supply) - 1
let lag_decision = 2 * (lag_q gt 0.8 * supply) * (lag_qb lt 0.2 * supply) + (lag_q lt 0.2 * supply) * (lag_qb gt 0.8 * supply) - 1
let pin_lead_decision = 2 * (pin_lead_q gt 0.8 * supply) * (pin_lead_qb lt 0.2 * supply) + (pin_lead_q lt 0.2 * supply) * (pin_lead_qb gt 0.8 * supply) - 1
let pin_lag_decision = 2 * (pin_lag_q gt 0.8 * supply) * (pin_lag_qb lt 0.2 * supply) + (pin_lag_q lt 0.2 * supply) * (pin_lag_qb gt 0.8 * supply) - 1

* Bracket the offset between the least source lead read as 1 and the greatest read as 0
* A run left undecided counts only strictly inside the bracket, where the latch is expected to hang.
* A bracket that is inverted, wider than 0.1 ps or has an undecided run outside it leaves the preset, so the
* offset, its middle, is known to 0.05 ps.
let source_one = vecmin(step_source + 1e6 * (step_decision ne 1))
let source_zero = vecmax(step_source - 1e6 * (step_decision ne 0))
let source_middle = (source_one + source_zero) / 2
let undecided_outside = (step_decision lt 0) * ((step_source le source_zero) + (step_source ge source_one))
let offset_undecided = mean(step_decision lt 0) * length(step_decision)

* Refer the bracket to the pins through the runs within 0.5 ps of it
* The path from source to pin moves by about 1 ps with the lead, since the clk edge couples into d and db.
let step_path = step_lead - step_source
let near = abs(step_source - source_middle) le 0.5
let near_count = mean(near) * length(near)
let path_ps = 0
let path_spread = 1000
if near_count gt 0
  let path_ps = mean(step_path * near) / mean(near)
  let path_spread = vecmax(step_path * near - 1e6 * (1 - near)) - vecmin(step_path * near + 1e6 * (1 - near))
end
if length(step_q) eq length(step_source) and length(step_qb) eq length(step_source) and length(step_lead) eq length(step_source)
  if supply gt 0 and near_count gt 0 and vecmax(undecided_outside) eq 0
    if source_one gt source_zero and source_one - source_zero le 0.1
      let offset_ps = source_middle + path_ps
    end
  end
end

* Take the worst lead and the worst lag, an undecided lag counting as 1
* Every sense comparison must have met its lead at the pins within 0.1 ps.
let sense_miss = vecmax(abs(sense_pin - sense_target))
if length(sense_pin) eq length(sense_target) and sense_miss le 0.1 and supply gt 0
  if length(lead_q) eq length(lead_qb)
    let sense_lead = vecmin(lead_decision)
  end
  if length(lag_q) eq length(lag_qb)
    let sense_lag = vecmax(abs(lag_decision))
  end
  let sense_pin_lead = pin_lead_decision
  let sense_pin_lag = abs(pin_lag_decision)
end

* Take the slower clock-to-q, a missing or negative delay leaving the preset
if vecmin(clkq_rise) gt 0 and vecmin(clkq_fall) gt 0
  let clk_q_ps = 1e12 * vecmax(clkq_rise)
  if vecmax(clkq_fall) gt vecmax(clkq_rise)
    let clk_q_ps = 1e12 * vecmax(clkq_fall)
  end
end
