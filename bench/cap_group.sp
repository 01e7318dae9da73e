cap_group fine unit groups on one switch against separate fine unit pairs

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

* Every line carries the same cells on nodes 2 and 3, so that only the switched units differ
* Line with every unit off
xref_0 in ref0 vbn vbp vdd 0 delay_cell
xref_1 ref0 ref1 vbn vbp vdd 0 delay_cell
xref_2 ref1 ref2 vbn vbp vdd 0 delay_cell
xref_3 ref2 ref3 vbn vbp vdd 0 delay_cell
xref_4 ref3 ref4 vbn vbp vdd 0 delay_cell
xref_5 ref4 ref5 vbn vbp vdd 0 delay_cell
xref_6 ref5 ref6 vbn vbp vdd 0 delay_cell
xref_7 ref6 ref7 vbn vbp vdd 0 delay_cell
xref_c1 ref2 ref3 0 0 cap_fine
xref_s2_1 ref2 ref3 0 0 cap_fine
xref_s2_2 ref2 ref3 0 0 cap_fine
xref_s4_1 ref2 ref3 0 0 cap_fine
xref_s4_2 ref2 ref3 0 0 cap_fine
xref_s4_3 ref2 ref3 0 0 cap_fine
xref_s4_4 ref2 ref3 0 0 cap_fine
xref_g2 ref2 ref3 0 0 cap_fine2
xref_g4 ref2 ref3 0 0 cap_fine4

* Line with one cap_fine pair on
xone_0 in one0 vbn vbp vdd 0 delay_cell
xone_1 one0 one1 vbn vbp vdd 0 delay_cell
xone_2 one1 one2 vbn vbp vdd 0 delay_cell
xone_3 one2 one3 vbn vbp vdd 0 delay_cell
xone_4 one3 one4 vbn vbp vdd 0 delay_cell
xone_5 one4 one5 vbn vbp vdd 0 delay_cell
xone_6 one5 one6 vbn vbp vdd 0 delay_cell
xone_7 one6 one7 vbn vbp vdd 0 delay_cell
xone_c1 one2 one3 en_on 0 cap_fine
xone_s2_1 one2 one3 0 0 cap_fine
xone_s2_2 one2 one3 0 0 cap_fine
xone_s4_1 one2 one3 0 0 cap_fine
xone_s4_2 one2 one3 0 0 cap_fine
xone_s4_3 one2 one3 0 0 cap_fine
xone_s4_4 one2 one3 0 0 cap_fine
xone_g2 one2 one3 0 0 cap_fine2
xone_g4 one2 one3 0 0 cap_fine4

* Line with two cap_fine pairs on
xsep2_0 in sep20 vbn vbp vdd 0 delay_cell
xsep2_1 sep20 sep21 vbn vbp vdd 0 delay_cell
xsep2_2 sep21 sep22 vbn vbp vdd 0 delay_cell
xsep2_3 sep22 sep23 vbn vbp vdd 0 delay_cell
xsep2_4 sep23 sep24 vbn vbp vdd 0 delay_cell
xsep2_5 sep24 sep25 vbn vbp vdd 0 delay_cell
xsep2_6 sep25 sep26 vbn vbp vdd 0 delay_cell
xsep2_7 sep26 sep27 vbn vbp vdd 0 delay_cell
xsep2_c1 sep22 sep23 0 0 cap_fine
xsep2_s2_1 sep22 sep23 en_on 0 cap_fine
xsep2_s2_2 sep22 sep23 en_on 0 cap_fine
xsep2_s4_1 sep22 sep23 0 0 cap_fine
xsep2_s4_2 sep22 sep23 0 0 cap_fine
xsep2_s4_3 sep22 sep23 0 0 cap_fine
xsep2_s4_4 sep22 sep23 0 0 cap_fine
xsep2_g2 sep22 sep23 0 0 cap_fine2
xsep2_g4 sep22 sep23 0 0 cap_fine4

* Line with the cap_fine2 group on
xgrp2_0 in grp20 vbn vbp vdd 0 delay_cell
xgrp2_1 grp20 grp21 vbn vbp vdd 0 delay_cell
xgrp2_2 grp21 grp22 vbn vbp vdd 0 delay_cell
xgrp2_3 grp22 grp23 vbn vbp vdd 0 delay_cell
xgrp2_4 grp23 grp24 vbn vbp vdd 0 delay_cell
xgrp2_5 grp24 grp25 vbn vbp vdd 0 delay_cell
xgrp2_6 grp25 grp26 vbn vbp vdd 0 delay_cell
xgrp2_7 grp26 grp27 vbn vbp vdd 0 delay_cell
xgrp2_c1 grp22 grp23 0 0 cap_fine
xgrp2_s2_1 grp22 grp23 0 0 cap_fine
xgrp2_s2_2 grp22 grp23 0 0 cap_fine
xgrp2_s4_1 grp22 grp23 0 0 cap_fine
xgrp2_s4_2 grp22 grp23 0 0 cap_fine
xgrp2_s4_3 grp22 grp23 0 0 cap_fine
xgrp2_s4_4 grp22 grp23 0 0 cap_fine
xgrp2_g2 grp22 grp23 en_on 0 cap_fine2
xgrp2_g4 grp22 grp23 0 0 cap_fine4

* Line with four cap_fine pairs on
xsep4_0 in sep40 vbn vbp vdd 0 delay_cell
xsep4_1 sep40 sep41 vbn vbp vdd 0 delay_cell
xsep4_2 sep41 sep42 vbn vbp vdd 0 delay_cell
xsep4_3 sep42 sep43 vbn vbp vdd 0 delay_cell
xsep4_4 sep43 sep44 vbn vbp vdd 0 delay_cell
xsep4_5 sep44 sep45 vbn vbp vdd 0 delay_cell
xsep4_6 sep45 sep46 vbn vbp vdd 0 delay_cell
xsep4_7 sep46 sep47 vbn vbp vdd 0 delay_cell
xsep4_c1 sep42 sep43 0 0 cap_fine
xsep4_s2_1 sep42 sep43 0 0 cap_fine
xsep4_s2_2 sep42 sep43 0 0 cap_fine
xsep4_s4_1 sep42 sep43 en_on 0 cap_fine
xsep4_s4_2 sep42 sep43 en_on 0 cap_fine
xsep4_s4_3 sep42 sep43 en_on 0 cap_fine
xsep4_s4_4 sep42 sep43 en_on 0 cap_fine
xsep4_g2 sep42 sep43 0 0 cap_fine2
xsep4_g4 sep42 sep43 0 0 cap_fine4

* Line with the cap_fine4 group on
xgrp4_0 in grp40 vbn vbp vdd 0 delay_cell
xgrp4_1 grp40 grp41 vbn vbp vdd 0 delay_cell
xgrp4_2 grp41 grp42 vbn vbp vdd 0 delay_cell
xgrp4_3 grp42 grp43 vbn vbp vdd 0 delay_cell
xgrp4_4 grp43 grp44 vbn vbp vdd 0 delay_cell
xgrp4_5 grp44 grp45 vbn vbp vdd 0 delay_cell
xgrp4_6 grp45 grp46 vbn vbp vdd 0 delay_cell
xgrp4_7 grp46 grp47 vbn vbp vdd 0 delay_cell
xgrp4_c1 grp42 grp43 0 0 cap_fine
xgrp4_s2_1 grp42 grp43 0 0 cap_fine
xgrp4_s2_2 grp42 grp43 0 0 cap_fine
xgrp4_s4_1 grp42 grp43 0 0 cap_fine
xgrp4_s4_2 grp42 grp43 0 0 cap_fine
xgrp4_s4_3 grp42 grp43 0 0 cap_fine
xgrp4_s4_4 grp42 grp43 0 0 cap_fine
xgrp4_g2 grp42 grp43 0 0 cap_fine2
xgrp4_g4 grp42 grp43 en_on 0 cap_fine4
* AC drive of each group's a side switched on
Vport port 0 dc 0 ac 1
Vport_b port_b 0 dc 0
xport2 port port_b en_on 0 cap_fine2
xport4 port port_b en_on 0 cap_fine4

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
  meas tran trim_fall trig v(ref4) val=$&half fall=1 td=13n targ v(ref5) val=$&half rise=1 td=13n
  meas tran trim_rise trig v(ref4) val=$&half rise=1 td=16n targ v(ref5) val=$&half fall=1 td=16n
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
foreach line one sep2 grp2 sep4 grp4
  let {$line}_fall = 1
  let {$line}_rise = 1
end
let plate_2a = -9
let plate_2b = -9
let plate_4a = -9
let plate_4b = -9

* Measure the stage on the fifth and sixth edges
meas tran stage_fall trig v(ref4) val=$&half fall=1 td=13n targ v(ref5) val=$&half rise=1 td=13n
meas tran stage_rise trig v(ref4) val=$&half rise=1 td=16n targ v(ref5) val=$&half fall=1 td=16n

* Measure every line's step at node 6 against the line with every unit off
* Each edge is named by node 0, the line input, which the shaping stage inverts from the source.
foreach line one sep2 grp2 sep4 grp4
  meas tran {$line}_fall trig v(ref6) val=$&half fall=1 td=13n targ v({$line}6) val=$&half fall=1 td=13n
  meas tran {$line}_rise trig v(ref6) val=$&half rise=1 td=16n targ v({$line}6) val=$&half rise=1 td=16n
end

* Measure the shared floating plates of the off groups
meas tran plate_2a min v(xref_g2.bottom_a) from=13n to=19n
meas tran plate_2b min v(xref_g2.bottom_b) from=13n to=19n
meas tran plate_4a min v(xref_g4.bottom_a) from=13n to=19n
meas tran plate_4b min v(xref_g4.bottom_b) from=13n to=19n

* Report the trimmed stage
let stage_ps = 1e12 * (stage_rise + stage_fall) / 2
print stage_ps

* Take each switch time constant from the division across the switch, as the cap_fine bench does
set tran_plot = $curplot
ac lin 1 1g 1g
let division_2 = v(xport2.bottom_a) / (v(port) - v(xport2.bottom_a))
let division_4 = v(xport4.bottom_a) / (v(port) - v(xport4.bottom_a))
let ron2 = 100 * imag(division_2) / (2 * pi * real(frequency)) / 330e-12
let ron4 = 100 * imag(division_4) / (2 * pi * real(frequency)) / 330e-12
set ac_plot = $curplot
setplot $tran_plot
let ron2_pct = {$ac_plot}.ron2
let ron4_pct = {$ac_plot}.ron4

* Pick the steps, the deviations, the slower switch and the lowest plate
.include cap_group_picks.ctl
.endc

.end
