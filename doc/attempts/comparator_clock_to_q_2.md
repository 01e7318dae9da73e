# Comparator clock-to-q, second design

The second design kept the StrongARM, widened its cross-coupled PMOS and its four precharge PMOS from 0.5 to 1.0 um, and replaced the output stage. Each latch node drives one inverter and the gate of one push PMOS, so both latch nodes see the same load in every state, and cross-coupled keepers hold q and qb. On the hand-written netlist the threshold after a 1 lay 0.16 ps from the one after a 0 at slow.

The bench still compared every 1 ns.

| Figure | tt | slow | fast |
|---|---|---|---|
| offset_ps | -41.387 | 1000 (bisection failed, 4 undecided runs) | -29.875 |
| clk_q_ps | 411.4 | not run | 252.0 |

These come from `signoff run` on a configuration that held the rows of the primitive library for this cell, on the extracted netlist, on 2026-12-23. A sizing sweep on the hand-written netlist (cross pairs 1 to 4 um, tail 1 to 6 um, bridge 0 to 2 um, side precharge on or off) kept clk_q between 448 and 577 ps at slow. Three layouts (tracks 0.55 and 0.9 um apart, keeper PMOS 0.5 and 1.0 um) gave 425, 406 and 411 ps at tt.
