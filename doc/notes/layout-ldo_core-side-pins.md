# Pins on a side edge of a turned leaf

## What failed

The divider is placed in ldo_core turned by 90 degrees, so that its long side stands upright beside the brown-out detector. Its three met2 pins, vout, fb_tap and vss, then lie on the cell's left edge, 3.6 um apart. ldo_core.py lifted each pin that does not face the wiring channel to met5 1.2 um outside its edge and ran a met5 strap down to its track. `signoff run signoff/ldo_core.toml --only lvs` then reported "the ports vss and vout are shorted (that net is the substrate's)".

## Cause

Both pins took the same x, 1.2 um left of the edge, so their met5 straps, 1.6 um wide, lay on top of each other down to the channel.

## Fix

Each further pin on the same side of a leaf now steps out by another 3.2 um, the met5 pitch, before it rises to met5. The next run matched in LVS and passed DRC in both decks.
