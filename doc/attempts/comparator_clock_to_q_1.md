# Comparator clock-to-q, first design

The first design of sa_dff put a StrongARM latch (tail 4 um in two fingers, input pair 1.5 um, cross-coupled NMOS 1.5 um, cross-coupled PMOS 1.0 um, four 1.0 um precharge PMOS, a 0.5 um bridge between the integration nodes) in front of two inverters and a NOR latch. A NAND latch driven straight from the latch nodes had moved the threshold with the previous decision by 0.09 ps at tt and by more than 1 ps at slow, so the inverters were put in between.

The bench compared every 1 ns, so clk stayed high for 500 ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| offset_ps | -38.566 | 1000 (bisection failed) | -28.029 |
| clk_q_ps | 513.4 | not run | 306.2 |

These come from `signoff run` on a configuration that held the rows of the primitive library for this cell, on the extracted netlist, on 2026-12-23. At slow seven of the 17 bisection runs left q undecided. At tt the inverters and the NOR latch took about 250 ps of the 316 ps clock-to-q of a comparison 50 ps clear of the threshold.
