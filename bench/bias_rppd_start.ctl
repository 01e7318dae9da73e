* bias_rppd start-up figure

* Preset a failing value in case a current is missing or garbled
let start_pct = 0

* Take the ramped cell's current as a share of the steady cell's
if length(steady_current) = 1
  if length(ramped_current) = 1
    if steady_current > 0
      let start_pct = 100 * ramped_current / steady_current
    end
  end
end

* Refuse a figure that is not a number
if start_pct > -1e9
else
  let start_pct = 0
end
