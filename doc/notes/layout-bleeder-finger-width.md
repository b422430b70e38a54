# Finger width of the bleeder

## What failed

The bleeder sink (nfet_01v8, 18/2) was first drawn as four fingers of 4.5 um. The bleeder_current bench (vout at 1.2 V, 2 uA into a 1/2 diode) then read 44.46 uA at tt and 38.91 uA at ff_hot from the extracted layout, against 47.65 and 40.77 uA on the schematic (`signoff sim signoff/bleeder.toml bleeder_current --corner tt`, with and without --schematic). The loop was sized with the schematic's current, so the drawn cell would have run the pass device 3 uA lighter than sized.

## Cause

The kit's models depend on the finger width. Schematic copies with 18 um split into equal instances read, at tt and ff_hot, 44.46 and 38.91 uA as four of 4.5 um, 46.35 and 40.17 uA as three of 6 um, and 47.36 and 40.72 uA as two of 9 um.

## Fix

The sink is drawn as two fingers of 9 um, which read 47.36, 54.19, 47.81 and 40.72 uA at tt, ss_cold, ss_hot and ff_hot (`signoff run signoff/bleeder.toml`, extracted layout), within 1.1 % of the schematic at every corner.
