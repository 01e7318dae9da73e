delay_cell line and stage delay

* Stage current, fixed at every corner, set for about 333 ps at tt
.param iref=172u

* Supply and input
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 300p 300p 2.7n 6n)

* Fully-on bias
Vfull_n full_n 0 {vdd}
Vfull_p full_p 0 0

* Nominal bias from one reference current
Iref vdd vbn {iref}
Xdiode_n vbn vbn 0 0 sg13_lv_nmos w=12u l=0.30u ng=3
Xmirror_n vbp vbn 0 0 sg13_lv_nmos w=12u l=0.30u ng=3
Xdiode_p vbp vbp vdd vdd sg13_lv_pmos w=32u l=0.30u ng=8
Cdecouple_n vbn 0 4p
Cdecouple_p vbp vdd 4p

* Twelve stages fully on, with a shaping stage and a load stage
xfull_0 in full0 full_n full_p vdd 0 delay_cell
xfull_1 full0 full1 full_n full_p vdd 0 delay_cell
xfull_2 full1 full2 full_n full_p vdd 0 delay_cell
xfull_3 full2 full3 full_n full_p vdd 0 delay_cell
xfull_4 full3 full4 full_n full_p vdd 0 delay_cell
xfull_5 full4 full5 full_n full_p vdd 0 delay_cell
xfull_6 full5 full6 full_n full_p vdd 0 delay_cell
xfull_7 full6 full7 full_n full_p vdd 0 delay_cell
xfull_8 full7 full8 full_n full_p vdd 0 delay_cell
xfull_9 full8 full9 full_n full_p vdd 0 delay_cell
xfull_10 full9 full10 full_n full_p vdd 0 delay_cell
xfull_11 full10 full11 full_n full_p vdd 0 delay_cell
xfull_12 full11 full12 full_n full_p vdd 0 delay_cell
xfull_13 full12 full13 full_n full_p vdd 0 delay_cell

* Shaping stage, five stages at nominal bias and a load stage
xstage_0 in stage0 vbn vbp vdd 0 delay_cell
xstage_1 stage0 stage1 vbn vbp vdd 0 delay_cell
xstage_2 stage1 stage2 vbn vbp vdd 0 delay_cell
xstage_3 stage2 stage3 vbn vbp vdd 0 delay_cell
xstage_4 stage3 stage4 vbn vbp vdd 0 delay_cell
xstage_5 stage4 stage5 vbn vbp vdd 0 delay_cell
xstage_6 stage5 stage6 vbn vbp vdd 0 delay_cell

* Time step, at most 10 ps for picosecond figures
.param time_step=10p
.tran {time_step} 19n 0 {time_step}

.control
run
let half = v(vdd)[0]/2

* Preset failing values in case a measure finds no edge
let full_fall = 1
let full_rise = 1
let stage_rise = 1
let stage_fall = 1

* Measure on the fifth and sixth input edges
* Each edge is named by the input of what it measures, full0 for the line and stage3 for the stage.
meas tran full_fall trig v(full0) val=$&half fall=1 td=13n targ v(full12) val=$&half fall=1 td=13n
meas tran full_rise trig v(full0) val=$&half rise=1 td=16n targ v(full12) val=$&half rise=1 td=16n
meas tran stage_rise trig v(stage3) val=$&half rise=1 td=13n targ v(stage4) val=$&half fall=1 td=13n
meas tran stage_fall trig v(stage3) val=$&half fall=1 td=16n targ v(stage4) val=$&half rise=1 td=16n

* Report the slower line edge and the mean stage delay
let line_full_ns = 1e9 * full_rise
if full_fall > full_rise
  let line_full_ns = 1e9 * full_fall
end
let stage_ps = 1e12 * (stage_rise + stage_fall) / 2
print line_full_ns
print stage_ps
.endc

.end
