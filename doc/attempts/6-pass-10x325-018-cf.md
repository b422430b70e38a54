# Attempt 6: 10 x 325/0.18 with the lead capacitor

The pass device was widened to 10 groups of 325/0.18, with Cz units of 80 um, to win back the gate's low margin at ss_cold.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | 44.3 mV (limit at least 50 mV) |
| gate_low_margin at ss_cold | 87.0 mV (limit at least 100 mV) |
| worst phase margin | 41.0 deg (ss_cold, 1 mA) |
| overshoot at ff_hot | 271 mV (limit at most 250 mV) |
| run | same benches and corners as attempt 5 (doc/loop_sizing.md, "Pass channel length with the lead capacitor", attempt 2) |
