trim edge judge, a line that starts just above half the supply

Rplace place 0 1k

.control
let half = 0.6
let d3_found = 3.0e-9
let d4_found = 3.01e-9
let line_start = 0.6001
let edge_period = 5e-9
.include ../../../bench/trim_edges.ctl
print edge_d3 edge_d4 edge_d0 edge_retry
.endc

.end
