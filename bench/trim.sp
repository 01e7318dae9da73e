delay_line trim reach and coarse LSB

* Supply
Vdd vdd 0 {vdd}

* Sampling mode at fine code 0
Vrun run 0 {vdd}
Vcal cal 0 0
Vfine0 fine0 0 0
Vfine1 fine1 0 0
Vfine2 fine2 0 0
Vfine3 fine3 0 0
Vfine4 fine4 0 0
Vfine5 fine5 0 0

* Trim code, set for each transient below
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* Tap code 3, then 4 from a time set for each transient below
Vtap0 tap0 0 pwl(0 {vdd} 1u {vdd} 1.00005u 0)
Vtap1 tap1 0 pwl(0 {vdd} 1u {vdd} 1.00005u 0)
Vtap2 tap2 0 pwl(0 0 1u 0 1.00005u {vdd})

* Signal under test, timed for each transient below
Vsut sut 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)

* Cell under test
xdut sut run cal tap0 tap1 tap2 trim0 trim1 trim2 trim3 trim4 fine0 fine1 fine2 fine3 fine4 fine5 line osc vdd 0 delay_line

* Time step, at most 10 ps for picosecond figures
.param time_step=10p
.csparam step_cap = {time_step}

.control
* Read the supply
op
let level = v(vdd)
set supply = "$&level"
destroy
let level = $supply
let half = level / 2

* Slots of codes 31 and 0, the law's pairs near 4 and 5 ns, and a shift code for each pair
* A code of -1 is not chosen, and a d0 of -1 is not measured or failed.
let slot_codes = vector(8) * 0 - 1
let slot_periods = vector(8) * 0
let slot_d0 = vector(8) * 0 - 1
let slot_codes[0] = 31
let slot_codes[1] = 0
let slot_periods[0] = 5e-9
let slot_periods[1] = 9.5e-9

* Measure each slot
foreach slot 0 1 2 3 4 5 6 7

  * Choose the codes near 4 and 5 ns from the two ends
  if $slot = 2
    let d0_code31 = slot_d0[0]
    let d0_code0 = slot_d0[1]
.include trim_picks.ctl
    if law_4ns >= 0
      let slot_codes[2] = law_4ns
      let slot_codes[3] = law_4ns + 1
    end
    if law_5ns >= 0
      let slot_codes[4] = law_5ns
      let slot_codes[5] = law_5ns + 1
    end

    * Give each a period 2 ns longer than the law's d0
    let index = 2
    while index < 6
      if slot_codes[index] >= 0
        let slot_periods[index] = 2e-9 + law_offset + law_scale / (law_base + slot_codes[index])
      end
      let index = index + 1
    end
  end

  * Shift a pair by one code where it misses its target
  if $slot >= 6
    let pair = 2 * $slot - 10
    let shift_code = slot_codes[pair]
    let shift_d0 = slot_d0[pair]
    let shift_d0_next = slot_d0[pair + 1]
    let shift_target = ($slot - 2) * 1e-9
.include trim_shift.ctl
    let slot_codes[$slot] = shift_extra
    if shift_extra >= 0
      let slot_periods[$slot] = 2e-9 + law_offset + law_scale / (law_base + shift_extra)
    end
  end

  * Reuse a code measured in an earlier slot
  let code = slot_codes[$slot]
  let attempts = 2
  if code < 0
    let attempts = 0
  end
  let index = 0
  while index < $slot
    if slot_codes[index] = code
      let slot_periods[$slot] = slot_periods[index]
      let slot_d0[$slot] = slot_d0[index]
      let attempts = 0
    end
    let index = index + 1
  end

  * Run the code, once more at a longer period if a delay left no margin
  let period = slot_periods[$slot]
  while attempts > 0
    let bit0 = floor(code / 1) - 2 * floor(code / 2)
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit2 = floor(code / 4) - 2 * floor(code / 8)
    let bit3 = floor(code / 8) - 2 * floor(code / 16)
    let bit4 = floor(code / 16) - 2 * floor(code / 32)
    alter vtrim0 dc = bit0 * $supply
    alter vtrim1 dc = bit1 * $supply
    alter vtrim2 dc = bit2 * $supply
    alter vtrim3 dc = bit3 * $supply
    alter vtrim4 dc = bit4 * $supply

    * Place the measured edge 20 ns after the operating point, after at least four edges
    let before = floor(19.5e-9 / period)
    if before < 2
      let before = 2
    end
    let first = 20e-9 - before * period
    if first < 0.5e-9
      let first = 0.5e-9
    end
    let measured = first + before * period
    let width = period / 2 - 50e-12
    alter @vsut[pulse] = [ 0 $&level $&first 50p 50p $&width $&period ]

    * Change the tap code 0.4 ns before the next rising edge
    * The line then holds no edge near tap pair 3, and d4 is taken on the second rising edge after the change.
    let change = measured + period - 0.4e-9
    let change_end = change + 50e-12
    alter @vtap0[pwl] = [ 0 $&level $&change $&level $&change_end 0 ]
    alter @vtap1[pwl] = [ 0 $&level $&change $&level $&change_end 0 ]
    alter @vtap2[pwl] = [ 0 0 $&change 0 $&change_end $&level ]

    * Run until the d4 edge has arrived with its margin
    let stop = measured + 3 * period - 1.3e-9
    tran $&step_cap $&stop 0 $&step_cap

    * Time the rising edges by their count from the start
    let rise_d3 = before + 1
    let rise_d4 = before + 3
    let d3_found = -1
    let d4_found = -1
    meas tran d3_found trig v(sut) val=$&half rise=$&rise_d3 targ v(line) val=$&half rise=$&rise_d3
    meas tran d4_found trig v(sut) val=$&half rise=$&rise_d4 targ v(line) val=$&half rise=$&rise_d4
    let line_start = v(line)[0]
    let edge_period = period
.include trim_edges.ctl
    echo "trim: code $&code period $&period d3 $&edge_found_d3 d4 $&edge_found_d4 d0 $&edge_d0"
    let slot_periods[$slot] = period
    let slot_d0[$slot] = edge_d0
    let attempts = attempts - 1
    if edge_retry > 0
      let period = edge_retry
    else
      let attempts = 0
    end
    destroy
  end
end

* Report the ends, the codes and the coarse LSBs
.include trim_figures.ctl
print d0_min_ns d0_max_ns
print code_4ns d0_4ns_ns d0_4ns_next_ns lsb_4ns_ps
print code_5ns d0_5ns_ns d0_5ns_next_ns lsb_5ns_ps
rusage time
.endc

.end
