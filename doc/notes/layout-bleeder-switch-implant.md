# Implant spacing of the bleeder switch

## What failed

The bleeder's pfet switch (two fingers of 8 um, in its own nwell right of the sink) was first placed with its nwell 0.34 um from the end of the sink's substrate tap strip. `signoff run signoff/bleeder.toml --only drc,lvs` passed LVS and reported two psdm.1 errors in KLayout (psdm spacing at least 0.38 um) at the strip's right end.

## Cause

Both the substrate tap and the pfet carry psdm, 0.125 um beyond their diffusion. With the nwell spacing alone, the two psdm shapes were only 0.27 um apart.

## Fix

The switch now starts 0.64 um right of the tap strip's end, so the psdm shapes are 0.39 um apart. The next run passed DRC and LVS. The well tap of the switch sits on the same line as the substrate tap, so the cell kept its height of 12.65 um.

On the extracted layout with cal at 0 V, the sink reads 47.31, 54.09, 47.77 and 40.69 uA at tt, ss_cold, ss_hot and ff_hot, within 0.2 % of the cell without the switch, with the switch dropping 21, 35, 22 and 14 mV. With cal at vin it passes 2.9, 2.5, 4.0 and 3.5 pA (`signoff sim signoff/bleeder.toml bleeder_current --corner CORNER`).
