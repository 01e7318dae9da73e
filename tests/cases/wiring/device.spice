* guard_ring with an extracted transistor
.subckt guard_ring vss vdd
Cw0 vdd vss 1.5e-15
X0 vdd vss vdd vss sg13_lv_nmos w=1u l=0.13u
.ends guard_ring
