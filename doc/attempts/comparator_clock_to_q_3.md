# Comparator clock-to-q, third design

The third design moved the bench to the shortest SUT period, 3 ns, so that clk stays high for 1.5 ns as in the tester, resized the StrongARM (tail 6 um, input pair and cross-coupled NMOS 2.0 um, cross-coupled and precharge PMOS 0.6 um) and its output stage (inverter 1.0 / 0.3 um, keeper PMOS 0.3 um), and rerouted the latch nodes to cut their coupling.

| Figure | tt | slow | fast |
|---|---|---|---|
| offset_ps | -37.693 | -53.622 | -26.913 |
| clk_q_ps | 348.9 | 625.0 | 208.8 |

These come from `signoff run signoff/primitives.toml` on the extracted netlist, on 2026-12-23. On the hand-written netlist clk_q was 242.8, 422.3 and 150.0 ps, and the best sizes tried, which the layout cannot draw, gave 341.9 ps at slow. At slow both latch nodes fall together to about 0.5 V within 160 ps of the clk edge, where the cross-coupled pair regenerates with a time constant of 64 to 140 ps, and a comparison 1 ps from the offset starts from a split of about 40 mV. A clean decision at slow already takes about 230 ps on the hand-written netlist, about 110 ps to the split of the latch nodes and about 150 ps through the output stage, which leaves too little for the regeneration. Capacitance between latch_d and latch_db costs about 80 ps a fF at slow. A mirror layout with separate keeper rows gave 350 to 380 ps at slow on the hand-written netlist and was not drawn.
