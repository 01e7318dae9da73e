* cap_array with one end dummy instead of two

.subckt cap_array a b en vss
Xunit_a a bottom_a cap_cmim w=1.25u l=1.25u
Xunit_b b bottom_b cap_cmim w=1.25u l=1.25u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdummy_1 vss vss cap_cmim w=1.25u l=1.25u
.ends cap_array
