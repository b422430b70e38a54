# Time reversal in the logic's cosimulation

## What failed

In the first whole run on the drawn top, the dip bench failed at tt, ss_cold and ss_hot with "Error: time reversal (2.7788789e-05->2.778848426e-05) in Icarus Shim VPI!", about 0.5 us after vin began to fall (`signoff run signoff/talon_rail.toml`, dip). ngspice went on and printed the same figures as before, but signoff voids a run whose log holds an error. The same bench had passed with the schematic leaves.

## Cause

When the brown-out flag rises, the logic's inputs change and Icarus advances to the analog time. ngspice then rejected a step on the extracted core's faster edges and went back 0.3 ns. The Icarus shim reports any step back by more than one tick of the simulation's precision, which was 1 ps under `timescale 1ns / 1ps`, although the shim only waits for the analog time to catch up.

## Fix

sar_cal and its cosimulation wrapper now use `timescale 1ns / 1ns`. The logic has no delay shorter than its 500 ns clock, and the bridges' 2 ns edges are drawn by ngspice, so a 1 ns precision changes no event of the logic. ngspice's steps back, which are far below a nanosecond, no longer reach a whole tick. `signoff sim signoff/talon_rail.toml dip` at all four corners then printed the same figures as the failed runs without the message (recovery 23.8 us at tt and 24.4 us at ss_cold and ss_hot, output error 2.98 mV at ff_hot).
