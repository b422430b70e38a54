# Pass device in fifty wide fingers

## What failed

The pass device was drawn as 250 fingers of 10 um in two rows of 125. Magic extracts every finger as an instance, so the extracted ldo_core held 584 instances, 250 of them the pass device's, and every whole-circuit run evaluated them all. `.ci/run` on a clean clone with an empty HOME then used 135.6 minutes of user CPU (8134 s, 22.8 minutes on 8 cores, 2026-12-25 at 20:48 UTC), over the budget of 110 minutes.

## Fix

The pass device is drawn as 50 fingers of 50 um, in five groups of ten. The width (2.5 mm) and length (0.15 um) are unchanged, and LVS still merges the fingers into the schematic's ten groups of 250 um. The cell changes as follows:

- An n+ well tap column stands between every two groups and at both ends, so no diffusion lies more than 3 um from a tap.
- Eight met2 strips run across the fingers, alternately vin and vout, so no source or drain column carries its current further than one strip (6.25 um) on met1.
- The vin strips join a rail on the left, the vout strips a rail on the right, and both rails are 5 um wide.
- The cell is 42.5 x 51.5 um. ldo_core turns it a quarter, so its vout rail and gate strap face the wiring channel and vin, vout and gate rise to their tracks on met3 over it.

The top cell keeps its outline of 285.8 x 203.4 um and passes DRC and LVS (`signoff run signoff/ldo_core.toml`). The extracted ldo_core now holds 384 instances.

## Figures

A calibrate run at tt, rerun by hand from its run folder with SPICE_USERINIT_DIR set, took 15.9 s of user CPU against 37.4 s with the old cell, and printed an output of 1.200916 V against 1.200920 V and a supply current of 1117.21 uA against 1117.21 uA.

full_load_current reads 10.70 mA at ss_cold, against 11.1 mA with 10 um fingers (`signoff run signoff/pass_device.toml`, extracted layout). The schematic's ten devices of 250 um read 10.62 mA (`signoff sim signoff/pass_device.toml pass_device_current --corner ss_cold --schematic`), so the kit's models give a narrow finger more current per micron than a wide one, and the drawn cell now sits closer to the schematic the loop was sized on. The row's limit is 10 mA. The cell's wiring capacitance went from 869.3 to 832.9 fF.

## Tap contacts

The first draw of the new cell contacted each well tap column like a source column, with its licons 0.06 um from the tap's ends. Magic then reported licon.7 (N-tap overlap of N-tap contact < 0.12 um in one direction) 48 times at the ends of the columns. The tap could not be lengthened, because the gate bars' poly contacts must stay 0.19 um from it (licon.14). The column's contacts now stop 0.12 um inside the tap's ends, and `signoff run signoff/pass_device.toml` reports no DRC violation.
