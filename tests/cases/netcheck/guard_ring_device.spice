* guard_ring holding a stray device

.subckt guard_ring vss vdd
Xstray vdd vss cap_cmim w=2u l=2u
.ends guard_ring
