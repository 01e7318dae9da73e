* guard_ring with a cut-off line
.subckt guard_ring vss vdd
Cw0 vdd
.ends guard_ring
