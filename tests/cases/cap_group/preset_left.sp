cap_group picks, a rising group step of two left at its preset of 1 s

* Dummy circuit for the operating point
Vone one 0 1
Rone one 0 1k

.control
op
let one_rise = 6.0e-12
let one_fall = 5.9e-12
let sep2_rise = 12.0e-12
let sep2_fall = 11.8e-12
let grp2_rise = 1
let grp2_fall = 11.8e-12
let sep4_rise = 24.0e-12
let sep4_fall = 23.6e-12
let grp4_rise = 24.0e-12
let grp4_fall = 23.66e-12
let ron2_pct = 0.40
let ron4_pct = 0.41
let plate_2a = -0.25
let plate_2b = -0.20
let plate_4a = -0.22
let plate_4b = -0.21
.include ../../../bench/cap_group_picks.ctl
.endc

.end
