# Edge time of the brown-out port

## What failed

With the port buffered by two inverters (1/0.5 um, then 4/2 um) into 1 pF, bo_delay first read 10 to 90 % edges of 81 to 85 ns at ss_cold on the slow ramps (`signoff sim signoff/brown_out.toml bo_delay --corner ss_cold --schematic`), close to the 100 ns limit. Doubling the second inverter changed them by under 3 ns, and four stages gave exactly the same figures.

## Cause

The deck ran its 520 us transient with a largest step of 0.1 us. ngspice's truncation error control did not shorten the step across the port's edge, so each edge was drawn through one or two time points and the measure read the step, not the edge. The internal bo does take about 110 ns to rise at ss_cold, because good falls through the 0.1 uA sink and bo carries the 0.5 pF coupling capacitor, but the first inverter squares that edge.

## Fix

bo_delay now runs with a largest step of 10 ns. The ss_cold run deck, rerun by hand with a 2 ns step, gave 7.0, 9.8 and 13.4 ns for the edges at the trip (vin near 1.42 V), at the release (near 1.47 V) and on the 1 V/us fall (schematic). With the 10 ns step the extracted layout reads 6 to 20 ns at every corner (`signoff sim signoff/brown_out.toml bo_delay` and `signoff sim signoff/talon_rail.toml bo_threshold bo_delay`), an upper bound. Two inverters are enough, so the buffer kept two. The finer step costs about 6 s a run.
