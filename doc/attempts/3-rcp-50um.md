# Attempt 3: Rcp of 50 um

Rcp, the resistor that sets the PMOS folding sources' drain level, was shortened to 50 um on the first cut, to raise ea's highest useful output towards vin.

| figure | value |
|---|---|
| gate_high_margin at ff_hot | -143 mV (limit at least 50 mV) |
| run | swing bench at ff_hot on the schematic, `signoff sim` (doc/loop_sizing.md, "Results of the first cut") |

The first cut read -138 mV there, so the shorter Rcp lost 5 mV.
