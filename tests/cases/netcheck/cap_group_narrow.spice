* cap_group with a single switch width

.subckt cap_group a b en vss
Xunit_a_1 a bottom_a cap_cmim w=1.25u l=1.25u
Xunit_a_2 a bottom_a cap_cmim w=1.25u l=1.25u
Xunit_b_1 b bottom_b cap_cmim w=1.25u l=1.25u
Xunit_b_2 b bottom_b cap_cmim w=1.25u l=1.25u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
Xdummy_1 vss vss cap_cmim w=1.25u l=1.25u
Xdummy_2 vss vss cap_cmim w=1.25u l=1.25u
Xdummy_3 vss vss cap_cmim w=1.25u l=1.25u
Xdummy_4 vss vss cap_cmim w=1.25u l=1.25u
.ends cap_group
