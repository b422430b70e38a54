# Open-loop gain of the drawn ea

The drawn ea has 1.3 to 2.2 dB less open-loop gain than its schematic. The wiring is not the cause, because the extracted netlist with every wiring capacitor removed gives the same figures. The cause is the finger width of the folding sources. The schematic has them as single devices of w = 80 um, and the layout draws each as eight fingers of 10 um. The kit's continuous models depend on the finger width, and 10 um fingers have a lower output resistance than one 80 um device.

| corner | schematic, dB | extracted layout, dB |
|---|---|---|
| tt | 63.69 | 61.84 |
| ss_cold | 67.81 | 66.50 |
| ss_hot | 61.47 | 60.21 |
| ff_hot | 55.74 | 53.53 |

The schematic figures come from `signoff sim signoff/ea.toml ea_gain --corner CORNER --schematic`, and the layout figures come from `signoff run signoff/ea.toml`. These figures were taken with the dac_bias feed at 0.42 um and 0.5 uA drawn from each folding node. With the feed at 1.0 um (cal-dac-range-samples.md) and the bench's stand-in for the trim DAC raised to 0.62 uA a side, `signoff run signoff/ea.toml` reads 62.0, 66.6, 60.4 and 53.7 dB on the extracted layout. The ea_open_loop_gain row asks for at least 52 dB at every corner, so it is met with 1.7 dB to spare at ff_hot.

Schematic copies that were not kept in the project show where the loss comes from, at ff_hot. Splitting only the folding sources into eight 10 um instances gives 52.76 dB. Splitting only the cascodes gives 55.93 dB, and splitting the mirror devices or the input pair as drawn moves the figure by less than 0.2 dB. Folding sources and cascodes drawn as four fingers of 20 um give 54.52 dB. If you need the gain back, draw the folding sources with 20 um fingers. They then need a row about 20 um tall.
