* guard_ring with both rings on one net
.subckt guard_ring vss vdd
.ends guard_ring
