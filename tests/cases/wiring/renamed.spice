* guard_ring with its ports in the other order
.subckt guard_ring vdd vss
Cw0 vdd vss 1.5e-15
.ends guard_ring
