* cap_array with its enable and ground ports exchanged

.subckt cap_array a b vss en
Xunit_a a bottom_a cap_cmim w=1.40u l=1.40u
Xunit_b b bottom_b cap_cmim w=1.40u l=1.40u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1

* end dummies, both plates on vss
Xdummy_1 vss vss cap_cmim w=1.40u l=1.40u
Xdummy_2 vss vss cap_cmim w=1.40u l=1.40u
.ends cap_array
