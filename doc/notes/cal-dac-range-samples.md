# Trim range against 32 mismatch samples

The dac_range_sigma row (sigma of the untrimmed offset as a share of the DAC's half range, at most 0.25) is judged on 8 mismatch samples. After Cf was added to ea, the whole run read 0.2546 at ss_hot and failed, where the first cut had read 0.078. A capacitor cannot move a DC offset, and moving Cf's line to the end of ea.spice brought the 8-sample figure back to 0.095, so the first reading was taken for a change in the mismatch draw. Runs with 32 samples at ss_hot on the schematic (`signoff sim signoff/talon_rail.toml dac_range --corner ss_hot --samples 32 --schematic`) showed otherwise:

| ea | offset sigma (mV) | share sigma | largest share |
|---|---|---|---|
| Cf first in ea.spice | 3.75 | 0.283 | 0.971 |
| Cf last in ea.spice | 3.99 | 0.289 | 1.098 |
| without Cf | 3.98 | 0.289 | 1.097 |
| Cf first, dac_bias feed 0.6 um wide | 3.75 | 0.238 | 0.823 |
| Cf first, dac_bias feed 1.0 um wide | 3.74 | 0.191 | 0.662 |
| Cf first, dac_bias feed 1.2 um wide | 3.74 | 0.182 | 0.632 |

The population's sigma was above the limit with or without Cf. The first 8 samples of the fixed seed happened to be mild ones (1.5 to 1.7 mV of sigma), so the first cut's 0.078 understated the offset. The offset is set mostly by the folding sources and the NMOS mirror, referred to the input through the degenerated pair, and the LSB follows the same gm, so Rdeg changes neither share much.

The fix is a larger unit current. The PMOS that feeds ea's dac_bias diode went from 0.42 to 1.0 um wide (L = 2 um), which raises the LSB by about 45 % (0.69 to 0.87 mV at ss_hot, 0.72 to 0.91 mV at ff_hot) and gives a share sigma of 0.191 at ss_hot and 0.171 at ff_hot over 32 samples. The residual error that one LSB leaves at the output stays below 0.6 mV. The feed device is drawn 1.0 um wide in draw_ea, and ea's own sign-off passes with it.
