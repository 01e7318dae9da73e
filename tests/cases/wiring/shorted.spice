* guard_ring with both rings bridged on Metal1, in the form Magic writes
.subckt guard_ring vss
.ends
