tap_mux decoder levels and settling, line gate hold and delay

* Supply and plate level of the loads
Vdd vdd 0 {vdd}
Vplate plate 0 {vdd}

* Tap codes 0 to 7 up, 7 to 0, 0 to 7 and 7 down to 0, a code a nanosecond
* The codes change on whole nanoseconds with 50 ps ramps, listed in en_codes below.
Vtap0 tap0 0 pwl(0n 0 1n 0 1.05n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd}
+ 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 10n {vdd} 10.05n 0 11n 0 11.05n {vdd}
+ 12n {vdd} 12.05n 0 13n 0 13.05n {vdd} 14n {vdd} 14.05n 0 15n 0 15.05n {vdd} 16n {vdd} 16.05n 0)
Vtap1 tap1 0 pwl(0n 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 6n 0 6.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd}
+ 11n {vdd} 11.05n 0 13n 0 13.05n {vdd} 15n {vdd} 15.05n 0)
Vtap2 tap2 0 pwl(0n 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 13n {vdd} 13.05n 0)

* Gate inputs
* Until 13 ns run is 0 while (cal, loop, sut) walk the states 0 2 0 1 5 1 3 7 3 2 6 7 5 4 6 4 0 4 5 7 6 2 3 1 0
* (4 cal + 2 loop + sut), which takes every single-input edge from every state once, on the quarter
* nanoseconds between the tap changes. Then run rises, sut pulses, cal rises and loop pulses, with 100 ps
* ramps on the measured sut and loop edges.
Vrun run 0 pwl(0n 0 13n 0 13.05n {vdd})
Vcal cal 0 pwl(0n 0 2.25n 0 2.3n {vdd} 2.75n {vdd} 2.8n 0 3.75n 0 3.8n {vdd} 4.25n {vdd} 4.3n 0 5.25n 0 5.3n {vdd}
+ 8.25n {vdd} 8.3n 0 8.75n 0 8.8n {vdd} 10.75n {vdd} 10.8n 0 16.25n 0 16.3n {vdd})
Vloop loop 0 pwl(0n 0 0.75n 0 0.8n {vdd} 1.25n {vdd} 1.3n 0 3.25n 0 3.3n {vdd} 6.25n {vdd} 6.3n 0 7.25n 0 7.3n {vdd}
+ 7.75n {vdd} 7.8n 0 9.75n 0 9.8n {vdd} 11.75n {vdd} 11.8n 0 17.5n 0 17.6n {vdd} 18.5n {vdd} 18.6n 0)
Vsut sut 0 pwl(0n 0 1.75n 0 1.8n {vdd} 4.75n {vdd} 4.8n 0 5.75n 0 5.8n {vdd} 6.75n {vdd} 6.8n 0 9.25n 0 9.3n {vdd}
+ 10.25n {vdd} 10.3n 0 11.25n 0 11.3n {vdd} 12.25n {vdd} 12.3n 0 14.5n 0 14.6n {vdd} 15.5n {vdd} 15.6n 0)

* Cell under test
xmux tap0 tap1 tap2 en0 en1 en2 en3 en4 en5 en6 sut loop run cal line_in vdd 0 tap_mux

* One unit-load pair on each enable, plates held at vdd
xpair0 plate plate en0 0 cap_array
xpair1 plate plate en1 0 cap_array
xpair2 plate plate en2 0 cap_array
xpair3 plate plate en3 0 cap_array
xpair4 plate plate en4 0 cap_array
xpair5 plate plate en5 0 cap_array
xpair6 plate plate en6 0 cap_array

* First line stage on line_in, fully on, so its output swings fastest and its input carries the most Miller charge
Vfull_n full_n 0 {vdd}
Vfull_p full_p 0 0
xstage line_in stage_out full_n full_p vdd 0 delay_cell

* Time step, at most 10 ps for picosecond figures
.param time_step=10p
.tran {time_step} 19.5n 0 {time_step}

.control
run
let supply = v(vdd)[0]
let half = supply / 2
compose en_codes values 0 1 2 3 4 5 6 7 0 7 6 5 4 3 2 1 0

* Sample every enable at the end of each code
* A failed sample keeps mid-supply, which is wrong at either level.
let holds = length(en_codes)
let en_levels = vector(7 * holds) * 0 + half
let hold = 0
let index = 0
repeat $&holds
  let sample = (hold + 0.95) * 1e-9
  foreach output 0 1 2 3 4 5 6
    let level = half
    meas tran level find v(en$output) at=$&sample
    let en_levels[index] = level
    let index = index + 1
  end
  let hold = hold + 1
end

* Size the vectors of moving and steady enables
let changes = holds - 1
let moving = 0
let hold = 1
repeat $&changes
  let moving = moving + abs(en_codes[hold] - en_codes[hold - 1])
  let hold = hold + 1
end
let settle_delays = vector(moving) * 0 + 1
let glitch_swings = vector(7 * changes - moving) * 0 + supply

* Time each moving enable from the mid-point of the tap ramp, and take each steady enable's swing
let moving_index = 0
let steady_index = 0
let hold = 1
repeat $&changes
  let edge = hold * 1e-9
  let window_end = edge + 0.95e-9
  foreach output 0 1 2 3 4 5 6
    let before = en_codes[hold - 1] gt $output
    let after = en_codes[hold] gt $output
    if before eq after
      let top = supply
      let bottom = 0
      meas tran top max v(en$output) from=$&edge to=$&window_end
      meas tran bottom min v(en$output) from=$&edge to=$&window_end
      let glitch_swings[steady_index] = top - bottom
      let steady_index = steady_index + 1
    else
      let crossing = 1
      meas tran crossing when v(en$output)=$&half cross=LAST from=$&edge to=$&window_end
      let settle_delays[moving_index] = crossing - edge - 25e-12
      let moving_index = moving_index + 1
    end
  end
  let hold = hold + 1
end

* Keep line_in over the hold window, run low
let hold_wave = v(line_in)
let hold_mask = time le 12.95e-9

* Measure the gate from sut with cal low and from loop with cal high
let sut_rise = 1
let sut_fall = 1
let loop_rise = 1
let loop_fall = 1
meas tran sut_rise trig v(sut) val=$&half rise=1 td=14n targ v(line_in) val=$&half rise=1 td=14n
meas tran sut_fall trig v(sut) val=$&half fall=1 td=15n targ v(line_in) val=$&half fall=1 td=15n
meas tran loop_rise trig v(loop) val=$&half rise=1 td=17n targ v(line_in) val=$&half rise=1 td=17n
meas tran loop_fall trig v(loop) val=$&half fall=1 td=18n targ v(line_in) val=$&half fall=1 td=18n
let sut_rise_ps = 1e12 * sut_rise
let sut_fall_ps = 1e12 * sut_fall
let loop_rise_ps = 1e12 * loop_rise
let loop_fall_ps = 1e12 * loop_fall
print sut_rise_ps
print sut_fall_ps
print loop_rise_ps
print loop_fall_ps

.include tap_mux_picks.ctl
.endc

.end
