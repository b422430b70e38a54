# Attempt 7: 10 x 300/0.17 with the lead capacitor

The channel was set between the present 0.15 um and the 0.18 um of attempts 5 and 6, at 10 groups of 300/0.17, with Cz units of 72 um.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | -4.9 mV (limit at least 50 mV) |
| gate_low_margin at ss_cold | 101.7 mV (limit at least 100 mV) |
| worst phase margin | 42.6 deg (ss_cold, 1 mA) |
| overshoot at ff_hot | 260 mV (limit at most 250 mV) |
| run | same benches and corners as attempt 5 (doc/loop_sizing.md, "Pass channel length with the lead capacitor", attempt 3) |

No length between 0.15 and 0.18 um met both gate margins and the load step, so the pass device stays at 10 x 250/0.15.
