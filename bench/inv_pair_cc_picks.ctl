* inv_pair_cc picks

* Preset failing values
let skew_ps = 1e6
let delay_max_ps = 1e6
let edge_max_ps = 1e6

* Count the delays that hold one real value inside the window
* A missing vector fails its length test, and a complex one differs from its real part.
* The window ends at 200 ps, far below the half period, so a measure that
* caught the wrong edge is refused too.
let pick_delays = 0
foreach pick_name delay_a_rise delay_b_rise delay_a_fall delay_b_fall
  if length($pick_name) = 1
    if abs($pick_name) = real($pick_name)
      if $pick_name > 0
        if $pick_name < 200e-12
          let pick_delays = pick_delays + 1
        end
      end
    end
  end
end

* Count the edges the same way
let pick_edges = 0
foreach pick_name edge_a_rise edge_b_rise edge_a_fall edge_b_fall
  if length($pick_name) = 1
    if abs($pick_name) = real($pick_name)
      if $pick_name > 0
        if $pick_name < 200e-12
          let pick_edges = pick_edges + 1
        end
      end
    end
  end
end

* Take the larger difference of the two edges and the slowest delay
if pick_delays = 4
  let pick_rise = abs(delay_a_rise - delay_b_rise)
  let pick_fall = abs(delay_a_fall - delay_b_fall)
  let skew_ps = 1e12 * pick_rise
  if pick_fall > pick_rise
    let skew_ps = 1e12 * pick_fall
  end
  let pick_best = delay_a_rise
  foreach pick_name delay_b_rise delay_a_fall delay_b_fall
    if $pick_name > pick_best
      let pick_best = $pick_name
    end
  end
  let delay_max_ps = 1e12 * pick_best
end

* Take the slowest edge
if pick_edges = 4
  let pick_best = edge_a_rise
  foreach pick_name edge_b_rise edge_a_fall edge_b_fall
    if $pick_name > pick_best
      let pick_best = $pick_name
    end
  end
  let edge_max_ps = 1e12 * pick_best
end

* Report the picks
print skew_ps
print delay_max_ps
print edge_max_ps
