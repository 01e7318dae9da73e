* cap_fine2 group of 2 fine unit pairs on one switch for each port

.subckt cap_fine2 a b en vss
Xunit_a_1 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_a_2 a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_b_1 b bottom_b cap_cmim w=1.15u l=1.15u
Xunit_b_2 b bottom_b cap_cmim w=1.15u l=1.15u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1

* end dummies of every row, both plates on vss
Xdummy_1 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_2 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_3 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_4 vss vss cap_cmim w=1.15u l=1.15u
.ends cap_fine2
