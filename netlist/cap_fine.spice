* cap_fine fine unit pair with bottom-plate switches

.subckt cap_fine a b en vss
Xunit_a a bottom_a cap_cmim w=1.15u l=1.15u
Xunit_b b bottom_b cap_cmim w=1.15u l=1.15u
Xswitch_a bottom_a en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
Xswitch_b bottom_b en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* end dummies, both plates on vss
Xdummy_1 vss vss cap_cmim w=1.15u l=1.15u
Xdummy_2 vss vss cap_cmim w=1.15u l=1.15u
.ends cap_fine
