# Primitive benches at the crossings

The corners of signoff/primitives.toml pair the slow process with the low supply and the high temperature, and the fast process with the high supply and the low temperature. Two crossings mix them. Slow and cold is ss at 1.08 V and -40 °C, and fast and hot at low supply is ff at 1.08 V and 125 °C. The passives keep the case of their corner, worst case at slow and best case at fast. The delay_cell and cap_array benches are run once at both crossings, outside CI.

## Commands

    make
    signoff sim signoff/primitives.toml delay_cell cap_array --corner slow --at temp=-40 -j 2
    signoff sim signoff/primitives.toml delay_cell cap_array --corner fast --at vdd=1.08 --at temp=125 -j 2

Each parameter takes its own `--at`. A comma inside one `--at` makes a sweep of that parameter, so `--at vdd=1.08,temp=125` is refused.

These runs were made on 2026-12-23 on the extracted netlists of the layouts at commit edf09e4, with a 1.40 um unit and a 1.0 um switch.

## Results

| Figure | Row | Slow and cold | Fast and hot | Row holds |
|---|---|---|---|---|
| delay_cell.line_full_ns | at most 2.7 | 1.708 | 1.120 | yes |
| delay_cell.stage_ps | printed | 416.6 | 272.7 | |
| cap_array.stage_ps | 329.7 to 336.3 | 333.0 | 333.0 | yes |
| cap_array.switching_ua | printed | 299.8 | 228.7 | |
| cap_array.step_rise_ps | 7 to 13 | 10.370 | 9.185 | yes |
| cap_array.step_fall_ps | 7 to 13 | 10.366 | 9.170 | yes |
| cap_array.step_diff_pct | at most 1 | 0.038 | 0.173 | yes |
| cap_array.ron_cu_pct | at most 2 | 0.928 | 0.860 | yes |
| cap_array.float_steady_min_v | at least -0.3 | -0.377 | -0.125 | no at slow and cold |
| cap_array.float_first_min_v | printed | -0.526 | -0.318 | |

## Rows missed

plate_steady is missed at slow and cold. After the preconditioning edges the off unit's bottom plate reaches -0.377 V against a bound of -0.3 V. With the first design, a 1.22 um unit and a 0.5 um switch (commit 9c80a8c), it reached -0.395 V, so the wider switch moved it by only 18 mV. The plate is clamped by the switch's channel, which starts to conduct as the plate falls below its grounded gate, and the threshold is highest in the ss process at -40 °C. The bound was set for the drain junction at 125 °C, where its forward turn-on is lowest. A junction at -40 °C needs a larger forward voltage to conduct than at 125 °C, but the row is one voltage at every corner and it is not met. The remedy that the architecture gives (Delay line) is a second switch that holds the off plate at its node. It is not built yet, and the miss stands in signoff/pending as plan:crossing:plate_cold.

The step at fast and hot is 9.17 ps, 2.17 ps above its lower bound. With the first design it was 7.56 ps.
