cap_array unit-load pair step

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

* Line with the pair switched on, one stage on its own supply
Vdd_stage supply_stage 0 {vdd}
xon_0 in on0 vbn vbp vdd 0 delay_cell
xon_1 on0 on1 vbn vbp vdd 0 delay_cell
xon_2 on1 on2 vbn vbp vdd 0 delay_cell
xon_3 on2 on3 vbn vbp supply_stage 0 delay_cell
xon_4 on3 on4 vbn vbp vdd 0 delay_cell
xon_5 on4 on5 vbn vbp vdd 0 delay_cell
xon_6 on5 on6 vbn vbp vdd 0 delay_cell
xon_7 on6 on7 vbn vbp vdd 0 delay_cell
xon_pair on2 on3 en_on 0 cap_array

* Columns of the block on the on line
xon_column_0 on0 on1 0 column_load
xon_column_1 on1 on2 0 column_load
xon_column_2 on2 on3 0 column_load
xon_column_3 on3 on4 0 column_load
xon_column_4 on4 on5 0 column_load
xon_column_5 on5 on6 0 column_load

* Line with the pair switched off
xoff_0 in off0 vbn vbp vdd 0 delay_cell
xoff_1 off0 off1 vbn vbp vdd 0 delay_cell
xoff_2 off1 off2 vbn vbp vdd 0 delay_cell
xoff_3 off2 off3 vbn vbp vdd 0 delay_cell
xoff_4 off3 off4 vbn vbp vdd 0 delay_cell
xoff_5 off4 off5 vbn vbp vdd 0 delay_cell
xoff_6 off5 off6 vbn vbp vdd 0 delay_cell
xoff_7 off6 off7 vbn vbp vdd 0 delay_cell
xoff_pair off2 off3 0 0 cap_array

* Columns of the block on the off line
xoff_column_0 off0 off1 0 column_load
xoff_column_1 off1 off2 0 column_load
xoff_column_2 off2 off3 0 column_load
xoff_column_3 off3 off4 0 column_load
xoff_column_4 off4 off5 0 column_load
xoff_column_5 off5 off6 0 column_load
.include column_load.sp

* AC drive of a unit switched on
Vport port 0 dc 0 ac 1
Vport_b port_b 0 dc 0
xport port port_b en_on 0 cap_array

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

* Final run at the trimmed current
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
let plate_a_first = -9
let plate_b_first = -9
let plate_a_steady = -9
let plate_b_steady = -9
let stage_current = 0

* Measure the stage on the fifth and sixth edges
meas tran stage_fall trig v(off4) val=$&half fall=1 td=13n targ v(off5) val=$&half rise=1 td=13n
meas tran stage_rise trig v(off4) val=$&half rise=1 td=16n targ v(off5) val=$&half fall=1 td=16n

* Measure the pair step at the line output
* Each edge is named by node 0, the line input, which the shaping stage inverts from the source.
meas tran step_fall trig v(off6) val=$&half fall=1 td=13n targ v(on6) val=$&half fall=1 td=13n
meas tran step_rise trig v(off6) val=$&half rise=1 td=16n targ v(on6) val=$&half rise=1 td=16n

* Measure the switching current of the stage that drives the pair
* Its load returns to vss, so its own supply carries all of the rising node's charge.
meas tran stage_current find i(vdd_stage) when v(on3)=$&half rise=1 td=13n

* Measure the floating plates of the off pair
meas tran plate_a_first min v(xoff_pair.bottom_a) from=0 to=4n
meas tran plate_b_first min v(xoff_pair.bottom_b) from=0 to=4n
meas tran plate_a_steady min v(xoff_pair.bottom_a) from=13n to=19n
meas tran plate_b_steady min v(xoff_pair.bottom_b) from=13n to=19n

* Report the step figures
let stage_ps = 1e12 * (stage_rise + stage_fall) / 2
let step_rise_ps = 1e12 * step_rise
let step_fall_ps = 1e12 * step_fall
let step_diff_pct = 100
if step_rise < 1
  if step_fall < 1
    let step_diff_pct = 100 * abs(step_rise_ps - step_fall_ps) / ((step_rise_ps + step_fall_ps) / 2)
  end
end
let float_first_min_v = plate_a_first
if plate_b_first < plate_a_first
  let float_first_min_v = plate_b_first
end
let float_steady_min_v = plate_a_steady
if plate_b_steady < plate_a_steady
  let float_steady_min_v = plate_b_steady
end
print stage_ps
let switching_ua = -1e6 * stage_current
print switching_ua
print step_rise_ps
print step_fall_ps
print step_diff_pct
print float_steady_min_v
print float_first_min_v

* Take the switch time constant from the division across the switch
* The port impedance alone would read R_on C_u low by C_u / (C_u + C_port) once the extracted port carries wiring capacitance to vss.
ac lin 1 1g 1g
let division = v(xport.bottom_a) / (v(port) - v(xport.bottom_a))
let ron_cu = imag(division) / (2 * pi * real(frequency))
let ron_cu_pct = 100 * ron_cu / 330e-12
print ron_cu_pct
.endc

.end
