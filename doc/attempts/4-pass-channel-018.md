# Attempt 4: pass channel of 0.18 um, first cut

The pass device was drawn at L = 0.18 um in 13, 11 and 10 groups of 250 um, to cut the DIBL leakage that holds the no-load gate near 1.77 V at ff_hot.

| pass device | gate_high_margin at ff_hot | PM at 1 mA, ss_cold | undershoot at ss_hot |
|---|---|---|---|
| 13 x 250/0.18 | 39.8 mV | 35.2 deg | 297.6 mV |
| 11 x 250/0.18 | 51.8 mV | 35.1 deg | 282.1 mV |
| 10 x 250/0.18 | 58.7 mV | 35.3 deg | 274.0 mV |

Runs: loop, loadstep and swing benches on the schematic, `signoff sim` (doc/loop_sizing.md, "Third round"). The longer channel met the margin but broke the locked phase margin (at least 40 deg) and undershoot (at most 250 mV) rows.
