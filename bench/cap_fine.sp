cap_fine fine unit pair step against the tap pair step

* Reference current, set by the trim search below
.param iref=286u

* Supply and input
Vdd vdd 0 {vdd}
Ven_on en_on 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 300p 300p 2.7n 6n)

* Bias from one reference current
Iref vdd vbn {iref}
Xdiode_n vbn vbn 0 0 sg13_lv_nmos w=12u l=0.30u ng=3
Xmirror_n vbp vbn 0 0 sg13_lv_nmos w=12u l=0.30u ng=3
Xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.30u ng=8
Cdecouple_n vbn 0 4p
Cdecouple_p vbp vdd 4p

* Line with both pairs switched off
xoff_0 in off0 vbn vbp vdd 0 delay_cell
xoff_1 off0 off1 vbn vbp vdd 0 delay_cell
xoff_2 off1 off2 vbn vbp vdd 0 delay_cell
xoff_3 off2 off3 vbn vbp vdd 0 delay_cell
xoff_4 off3 off4 vbn vbp vdd 0 delay_cell
xoff_5 off4 off5 vbn vbp vdd 0 delay_cell
xoff_6 off5 off6 vbn vbp vdd 0 delay_cell
xoff_7 off6 off7 vbn vbp vdd 0 delay_cell
xoff_tap off2 off3 0 0 cap_array
xoff_fine off2 off3 0 0 cap_fine

* Line with the fine pair switched on
xfine_0 in fine0 vbn vbp vdd 0 delay_cell
xfine_1 fine0 fine1 vbn vbp vdd 0 delay_cell
xfine_2 fine1 fine2 vbn vbp vdd 0 delay_cell
xfine_3 fine2 fine3 vbn vbp vdd 0 delay_cell
xfine_4 fine3 fine4 vbn vbp vdd 0 delay_cell
xfine_5 fine4 fine5 vbn vbp vdd 0 delay_cell
xfine_6 fine5 fine6 vbn vbp vdd 0 delay_cell
xfine_7 fine6 fine7 vbn vbp vdd 0 delay_cell
xfine_tap fine2 fine3 0 0 cap_array
xfine_fine fine2 fine3 en_on 0 cap_fine

* Line with the tap pair switched on
xtap_0 in tap0 vbn vbp vdd 0 delay_cell
xtap_1 tap0 tap1 vbn vbp vdd 0 delay_cell
xtap_2 tap1 tap2 vbn vbp vdd 0 delay_cell
xtap_3 tap2 tap3 vbn vbp vdd 0 delay_cell
xtap_4 tap3 tap4 vbn vbp vdd 0 delay_cell
xtap_5 tap4 tap5 vbn vbp vdd 0 delay_cell
xtap_6 tap5 tap6 vbn vbp vdd 0 delay_cell
xtap_7 tap6 tap7 vbn vbp vdd 0 delay_cell
xtap_tap tap2 tap3 en_on 0 cap_array
xtap_fine tap2 tap3 0 0 cap_fine

* AC drive of a fine unit switched on
Vport port 0 dc 0 ac 1
Vport_b port_b 0 dc 0
xport port port_b en_on 0 cap_fine

* Time step, at most 10 ps for picosecond figures
.param time_step=10p
.tran {time_step} 19n 0 {time_step}

.control
let target = 333e-12
set current = 286e-6

* Trim the stage by a secant search on the inverse delay
repeat 3
  alterparam iref = $current
  reset
  run
  let half = v(vdd)[0]/2
  let trim_fall = 1
  let trim_rise = 1
  meas tran trim_fall trig v(off4) val=$&half fall=1 td=13n targ v(off5) val=$&half rise=1 td=13n
  meas tran trim_rise trig v(off4) val=$&half rise=1 td=16n targ v(off5) val=$&half fall=1 td=16n
  let stage = (trim_rise + trim_fall) / 2
  let now = $current
  let next = now * stage / target
  if $?previous
    let before = $previous
    if abs(now - before) > 1e-9
      let slope = (1/stage - 1/$stage_previous) / (now - before)
      if slope > 0
        let next = now + (1/target - 1/stage) / slope
      end
    end
  end

  * Keep a wild secant step within a factor of two
  if next > 2 * now
    let next = 2 * now
  end
  if next < now / 2
    let next = now / 2
  end
  echo trim: iref $&now stage $&stage
  set previous = "$&now"
  set stage_previous = "$&stage"
  set current = "$&next"
end

* Run at the trimmed current
echo trim: final iref $current
alterparam iref = $current
reset
run
let half = v(vdd)[0]/2

* Preset failing values in case a measure finds no edge
let stage_fall = 1
let stage_rise = 1
let step_fall = 1
let step_rise = 1
let tap_fall = 1
let tap_rise = 1
let plate_a_first = -9
let plate_b_first = -9
let plate_a_steady = -9
let plate_b_steady = -9

* Measure the stage on the fifth and sixth edges
meas tran stage_fall trig v(off4) val=$&half fall=1 td=13n targ v(off5) val=$&half rise=1 td=13n
meas tran stage_rise trig v(off4) val=$&half rise=1 td=16n targ v(off5) val=$&half fall=1 td=16n

* Measure both pair steps at the line output
* Each edge is named by node 0, the line input, which the shaping stage inverts from the source.
meas tran step_fall trig v(off6) val=$&half fall=1 td=13n targ v(fine6) val=$&half fall=1 td=13n
meas tran step_rise trig v(off6) val=$&half rise=1 td=16n targ v(fine6) val=$&half rise=1 td=16n
meas tran tap_fall trig v(off6) val=$&half fall=1 td=13n targ v(tap6) val=$&half fall=1 td=13n
meas tran tap_rise trig v(off6) val=$&half rise=1 td=16n targ v(tap6) val=$&half rise=1 td=16n

* Measure the floating plates of the off fine pair
meas tran plate_a_first min v(xoff_fine.bottom_a) from=0 to=4n
meas tran plate_b_first min v(xoff_fine.bottom_b) from=0 to=4n
meas tran plate_a_steady min v(xoff_fine.bottom_a) from=13n to=19n
meas tran plate_b_steady min v(xoff_fine.bottom_b) from=13n to=19n

* Report the trimmed stage
let stage_ps = 1e12 * (stage_rise + stage_fall) / 2
print stage_ps

* Pick the ratios and the lowest plates
.include cap_fine_picks.ctl

* Take the switch time constant from the division across the switch
* The port impedance alone would read R_on C_u low by C_u / (C_u + C_port) once the extracted port carries wiring capacitance to vss.
ac lin 1 1g 1g
let division = v(xport.bottom_a) / (v(port) - v(xport.bottom_a))
let ron_cu = imag(division) / (2 * pi * real(frequency))
let ron_cu_pct = 100 * ron_cu / 330e-12
print ron_cu_pct
.endc

.end
