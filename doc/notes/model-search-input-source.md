# Model's search transient with inp forced by an ideal source

## What failed

Once the trim DAC's unit current was doubled (cal-dac-range-signed-share.md), the clean-clone run of .ci/run missed model_code_agreement at ss_cold sample 3: the model's replay ended on code 15 and the whole circuit on 14. The model read ea's output at the strobe of trial code 15 23.5 mV below the comparator's trip level and kept the bit; the whole circuit's ea_out was 0.767 V at that strobe, about 21 mV above the trip level, and the logic cleared it. The signed errors still agreed within 1.81 mV (2.14 mV at code 14 against 0.33 mV at 15), so model_agreement held.

## Cause

The decision is settling-limited. At code 15, with the input shorted, ea's output settles at 1.10 V, far above the trip level, and 1.5 us after the code change it was still rising through the trip level at about 0.22 V/us. The first four strobes, on ea's flat low rail, agreed within 4 mV.

The model's search deck forced inp with an ideal source, vinp, which it needs for its operating points. In the whole circuit the calibration switch ties inp to vref, which has 1 kOhm from its source. A hand run of the model's transient at that seed (ldo_core from the run's extraction, the trial codes 16, 8, 12, 14 and 15 every 2 us) read ea_out 1.5 us after the last change at 0.719 V with inp forced and 0.766 V with inp left on the switch. With the clock toggled as the logic does instead of held low, it read 0.719 V again, and the keep-alive on with the 100 pF load on vout gave the same figure as the model's deck, so neither the comparator's kickback nor the output side explains it.

## Fix

The forcing source now reaches inp through rinp, 1 Ohm, which the model bench opens (1e15 Ohm) for the search's transient and closes again after it. Operating points still read the offset as v(inp) - v(vref), so the resistor adds nothing there. At ss_cold sample 3 the model then read +23.0 mV, ended on 14 and agreed with the circuit within 0.004 mV. `signoff sim signoff/talon_rail.toml model` at the four corners, 4 samples each, then gave the circuit's code at all 16 seeds, with the signed errors within 0.206 mV (ff_hot sample 3).
