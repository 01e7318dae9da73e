* guard_ring substrate and n-well rings

.subckt guard_ring vss vdd
.ends guard_ring
