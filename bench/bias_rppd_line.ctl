* bias_rppd line estimates

* Preset failing values in case an edge is missing or garbled
let line_code31_ns = 1e6
let line_code0_ns = 0

* Take twelve times the mean stage delay of three stages and both edges
if length(rise_31) = 1
  if length(fall_31) = 1
    if rise_31 > 0
      if fall_31 > 0
        let line_code31_ns = 12e9 * (rise_31 + fall_31) / 6
      end
    end
  end
end
if length(rise_0) = 1
  if length(fall_0) = 1
    if rise_0 > 0
      if fall_0 > 0
        let line_code0_ns = 12e9 * (rise_0 + fall_0) / 6
      end
    end
  end
end

* Refuse a figure that is not a number
if line_code31_ns > -1e9
else
  let line_code31_ns = 1e6
end
if line_code0_ns > -1e9
else
  let line_code0_ns = 0
end
