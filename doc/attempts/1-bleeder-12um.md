# Attempt 1: bleeder of 12 um

The first cut's bleeder sink was widened to 12 um, to raise the pass device's least current and pull the no-load gate at ff_hot down from vin.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | -160 mV (limit at least 50 mV) |
| run | swing bench at ff_hot on the schematic, `signoff sim` (doc/loop_sizing.md, "Results of the first cut") |

The first cut read -138 mV there, so the wider sink lost 22 mV instead of gaining the 188 mV that the row needed.
