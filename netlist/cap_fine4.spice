* cap_fine4 group of 4 fine unit pairs on one switch for each port

.subckt cap_fine4 a b en vss
Xunit_a_1 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_a_2 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_a_3 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_a_4 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_b_1 b bottom_b cap_cmim w=1.15u l=1.15u
Xunit_b_2 b bottom_b cap_cmim w=1.15u l=1.15u
Xunit_b_3 b bottom_b cap_cmim w=1.15u l=1.15u
Xunit_b_4 b bottom_b cap_cmim w=1.15u l=1.15u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=4.8u l=0.13u ng=1

* end dummies of every row, both plates on vss
Xdummy_1 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_2 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_3 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_4 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_5 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_6 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_7 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_8 vss vss cap_cmim w=1.15u l=1.15u
.ends cap_fine4
