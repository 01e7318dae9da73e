* guard_ring as Magic extracts it
.subckt guard_ring vss vdd
Cw0 vdd vss 1.51187e-15
.ends guard_ring
