# Well outline and vss pin of the brown-out detector

## What failed

After the tap fix in layout-brown_out-resistor-tap.md, `signoff run signoff/brown_out.toml` still reported nwell.1 (nwell width at least 0.84 um) in both decks, and m1.2 in both decks near the vss pin.

## Cause

The well tap strip above the mirror loads was stretched left to reach the source of the long pull-ups, and tap_strip draws its own nwell 0.18 um around the tap. That nwell reached 0.35 um beyond the box that covers the PMOS rows and left a sliver. The vss pin's via1 pad on the substrate strip stood 0.015 um from the met1 that ties the tail device's source down to the same strip. Both are vss, but the deck measures the gap between the two shapes.

## Fix

The nwell box over the PMOS rows now starts at the strip's left end. The vss pin moved 0.8 um right, clear of the tie. The next run gave zero errors in both decks.
