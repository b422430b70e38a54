# Finger width of the mux NMOS

## What failed

The mux NMOS xfb_n (nfet_01v8_lvt, 8/0.35) was first drawn as two fingers of 4 um. `signoff run signoff/cal_switches.toml` then read a mux on-resistance of 4834.8 Ohm at ss_cold from the extracted layout, against 4346.1 Ohm on the schematic. The row's limit is 5000 Ohm, so only 3.3 % was left.

## Cause

The kit's models depend on the finger width, and a 4 um finger of this device conducts less per micron at ss_cold than one finger of 8 um. The wiring is not the cause, because the tap's test current sees no wiring capacitance in an operating point.

## Fix

xfb_n is drawn as one finger of 8 um in a pocket 8 um tall. The extracted layout reads 436.5, 4345.6, 2186.9 and 346.5 Ohm at tt, ss_cold, ss_hot and ff_hot, which are within 0.1 % of the schematic.
