# Attempt 5: 11 x 250/0.18 with the lead capacitor

With Cf from vout into fold_b in place, the pass device was tried again at 11 groups of 250/0.18, with Cz units of 80 um.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | 56.2 mV (limit at least 50 mV) |
| gate_low_margin at ss_cold | 73.5 mV (limit at least 100 mV) |
| worst phase margin | 41.1 deg (ss_cold, 1 mA) |
| overshoot at ff_hot | 265 mV (limit at most 250 mV) |
| run | loop, loadstep, swing and cz_ratio benches at ss_cold and ff_hot on the schematic (doc/loop_sizing.md, "Pass channel length with the lead capacitor", attempt 1) |

The high margin was met, but the low margin and the overshoot were missed.
