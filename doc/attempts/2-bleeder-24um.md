# Attempt 2: bleeder of 24 um

The bleeder sink was doubled to 24 um on the first cut.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | -120 mV (limit at least 50 mV) |
| run | swing bench at ff_hot on the schematic, `signoff sim` (doc/loop_sizing.md, "Results of the first cut") |

Doubling the sink from attempt 1 moved the margin by 40 mV, still 170 mV short of the row.
