* bias_rppd picks

* Preset failing values in case an input is missing or garbled
let step_n_pct = -100
let step_p_pct = -100
let step_min_pct = -100
let range_n = 0
let range_p = 0
let range_min = 0
let count_n = 0
let count_p = 0

* Count the codes of each replica
let count_n = length(current_n)
let count_p = length(current_p)

* Take the least step against the mean step, and the range
if count_n = 32
  let steps_n = current_n[1,31] - current_n[0,30]
  let mean_n = (current_n[31] - current_n[0]) / 31
  if mean_n > 0
    let step_n_pct = 100 * vecmin(steps_n) / mean_n
  end
  if current_n[0] > 0
    let range_n = current_n[31] / current_n[0]
  end
end
if count_p = 32
  let steps_p = current_p[1,31] - current_p[0,30]
  let mean_p = (current_p[31] - current_p[0]) / 31
  if mean_p > 0
    let step_p_pct = 100 * vecmin(steps_p) / mean_p
  end
  if current_p[0] > 0
    let range_p = current_p[31] / current_p[0]
  end
end

* Refuse a figure that is not a number
if step_n_pct > -1e9
else
  let step_n_pct = -100
end
if step_p_pct > -1e9
else
  let step_p_pct = -100
end
if range_n > -1e9
else
  let range_n = 0
end
if range_p > -1e9
else
  let range_p = 0
end

* Pick the lesser of the two replicas
let step_min_pct = step_n_pct
if step_p_pct < step_n_pct
  let step_min_pct = step_p_pct
end
let range_min = range_n
if range_p < range_n
  let range_min = range_p
end
