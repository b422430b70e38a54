# Release of the keep-alive by its pass gate

The first keep-alive ended a hand-over by pulling its own pass gate to vin through a weak pfet_01v8_lvt of 0.42/20 um when ka_on fell. The pull-up was sized so that the pass device turned off over 1.6 to 3.9 us (keep_alive_off, extracted cell), slowly enough for the main loop to take the output from above.

Whole-circuit runs of the schematic (all four corners, 100 uA of load) showed that this cannot work. The main loop closes with its error amplifier at its top rail, and at ss_cold it needs up to 8 us to bring the heavily loaded main pass gate down. Every release by the keep-alive's gate therefore left the output without a source for several microseconds, and it fell to 1.0 to 1.05 V before the main loop caught it. A slower pull-up would only have stretched the same gap.

The release is now done by the level instead of the gate. Three of the five 6/2 um fingers on the vref side of the input pair sit on a node (step) that a transmission gate holds on vref while ka_on is high and a pull-down takes to vss once ka_on falls. The keep-alive's level then steps from about 1.22 V to about 1.17 V, under the main loop's 1.2 V, while the keep-alive still holds the output, so the main loop takes the output from below at its own pace. The amplifier keeps running from a timer: a 19 x 19 um MIM capacitor on node run, held at vin while ka_on is high, is discharged by two long devices mirrored from ibias, and two inverters square run into on, which opens the tail, cuts the mirror and pulls the pass gate to vin. In keep_alive_off on the extracted cell, on falls 15.9 to 18.3 us after ka_on, longer than the main loop's take-over, which needs about 13 us at ss_cold. The gate pull-up of the old release and its release-time figure are gone, and keep_alive_off reports released_level_v and stop_us in their place.

In the same whole-circuit runs with the new netlist, the output stayed between 1.16 and 1.24 V through a calibration and through a brown-out to 1.35 V.
