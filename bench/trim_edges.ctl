* trim edge judge

* Preset a failed point and no retry
let edge_d3 = -1
let edge_d4 = -1
let edge_d0 = -1
let edge_retry = 0
let edge_margin = 1.5e-9
let edge_found_d3 = -1
let edge_found_d4 = -1
let edge_start_low = 0

* Keep each delay only as one finite number below 1 us
* A nan fails every comparison, so it stays at the preset.
if length(d3_found) = 1
  if d3_found > 0
    if d3_found < 1e-6
      let edge_found_d3 = d3_found
    end
  end
end
if length(d4_found) = 1
  if d4_found > 0
    if d4_found < 1e-6
      let edge_found_d4 = d4_found
    end
  end
end

* Count edges only from a line that starts low
if length(line_start) = 1
  if length(half) = 1
    if line_start < half
      let edge_start_low = 1
    end
  end
end

* Accept both delays when each leaves the margin to the period
if length(edge_period) = 1
  if edge_period > edge_margin
    if edge_start_low = 1
      let edge_limit = edge_period - edge_margin
      if edge_found_d3 > 0
        if edge_found_d3 < edge_limit
          if edge_found_d4 > 0
            if edge_found_d4 < edge_limit
              let edge_d3 = edge_found_d3
              let edge_d4 = edge_found_d4
              let edge_d0 = (edge_d3 + edge_d4) / 2
            end
          end
        end
      end

      * Ask for a longer period when the longer delay leaves no margin
      let edge_longest = edge_found_d3
      if edge_found_d4 > edge_longest
        let edge_longest = edge_found_d4
      end
      if edge_d0 < 0
        if edge_longest >= edge_limit
          if edge_longest < 50e-9
            let edge_retry = edge_longest + 2e-9
          end
        end
      end
    end
  end
end
