# Trim range short of four sigma, hidden by a folded statistic

## What failed

The row dac_range_sigma held the sigma of |offset| / (range / 2) over 8 mismatch samples to 0.25, and read 0.173 to 0.180. The absolute value folds the distribution, and the spread of |x| is about 0.6 of the spread of x, so the row understated the offset's own sigma. With the signed share over 24 samples a corner, and a row that holds the mean and four sigma within the room on each side, the circuit with a single 1 um feed missed at every corner (`signoff sim signoff/talon_rail.toml dac_range`, extracted ea and trim_dac, 24 samples a corner):

| corner | offset mean / sigma (mV) | LSB at ea's input (mV) | signed share sigma | 4/3 of the mean + 4 sigma | samples beyond the room |
|---|---|---|---|---|---|
| tt | +1.06 / 4.59 | 0.796 | 0.373 | 1.595 | 1 |
| ss_cold | +0.96 / 4.77 | 0.765 | 0.404 | 1.708 | 1 |
| ss_hot | +0.91 / 4.56 | 0.790 | 0.373 | 1.596 | 1 |
| ff_hot | +0.84 / 4.42 | 0.825 | 0.347 | 1.474 | 1 |

Sample 20 lay beyond the 15 LSB of room above code 16 at every corner (+13.1 mV at tt). The DAC covered about 2.4 sigma on its tighter side.

## Cause

The DAC's unit current was too small for ea's untrimmed offset, which the folding sources and the NMOS mirror set. The earlier sizing (cal-dac-range-samples.md) took its sigma from 32 samples at ss_hot of the schematic, 3.7 mV, where the extracted cells gave 4.4 to 4.8 mV, and its row could not show the shortfall.

## Attempts

1. One feed finger 2 um wide instead of 1 um. A narrow pfet carries more current per width than a wide one in this kit: at tt without mismatch the feed carried 0.32 uA at 1 um, 0.40 uA at 2 um, 0.58 uA at 4 um and 0.67 uA at 5 um (hand runs of ea with trim_dac, schematic). 2 um would have raised the LSB by only a quarter.
2. One finger 5 um wide. It doubled the LSB (1.47 to 1.82 mV at ea's input over the corners) and met the rows, with 0.882 worst on 4/3 of the mean plus four sigma at ss_cold and 0.924 at the crossing ff_cold_1v5. But the wide finger's current rises with temperature (0.645 to 0.683 uA at ss from -20 to 85 C) where the 1 um finger's falls (0.337 to 0.295 uA) as gm_ea does, so the LSB rose by a quarter from cold to hot at ss (1.47 to 1.82 mV) instead of by 3 %. A code found cold and held hot would then move the output by up to a quarter of its correction.
3. Two fingers of 1/2 um, kept: exactly twice the first feed's current at every corner, with its temperature behaviour.
4. Tried and dropped: the folding sources widened from 80 to 82.4 um, to return the 0.6 uA a side that the larger DAC draws from the folding nodes. The larger unit current lowers the cascodes' current, which raises ea's mid-supply gain at ff_hot from 471 to 532, and with it the row gate_high_margin, which takes ea's highest output where the gain falls to half its mid-supply value, went from -138.3 to -143.7 mV. Widening the sources brought the gain back but left gate_high_margin at -138.7 mV, raised the no-load output error at ff_hot from 10.26 to 10.80 mV and the noise at ss_hot from 71.0 to 72.0 uV (`signoff sim` of swing, calibrate and noise), so it was taken out again. At a fixed gain of 235, the old half-gain level, the new ea reaches 1.638 V against 1.635 V before: its top is no lower, only its mid-supply gain is higher.

## Fix

ea's dac_bias diode is fed by two fingers of 1/2 um. The same bench on the extracted cells, 24 samples a corner:

| corner | offset mean / sigma (mV) | LSB at ea's input (mV) | signed share sigma | 4/3 of the mean +- 4 sigma, larger side | largest share |
|---|---|---|---|---|---|
| tt | -0.84 / 3.96 | 1.586 | 0.163 | 0.699 | 0.304 |
| ss_cold | -0.87 / 4.16 | 1.539 | 0.176 | 0.756 | 0.318 |
| ss_hot | -0.93 / 3.92 | 1.581 | 0.161 | 0.697 | 0.298 |
| ff_hot | -0.96 / 3.81 | 1.637 | 0.151 | 0.658 | 0.268 |

The second finger changes the extracted netlist's device order, so a seed now draws other values for the same devices: the offset's sigma over the 24 samples reads 3.8 to 4.2 mV where the earlier draw read 4.4 to 4.8 mV. Two other draws (`--seed 2` and `--seed 3`, 24 samples at ss_cold, ff_cold_1v5, tt_cold_1v5 and ss_cold_rc_low_1v5) gave 3.4 to 4.3 mV and at most 0.754 on 4/3 of the mean plus four sigma. With the earlier draw's 4.77 mV at ss_cold the figure would be about 0.85, still within 0.967. doc/corners.md gives the thirteen crossings.

The larger unit current is drawn from the folding sources, so the supply current rises only by about the second finger's current: 116.7 uA at tt and no load in the whole run against 116.3 uA before. The keep-or-clear search leaves up to one LSB, now about 2.1 mV at the output instead of 1.06 mV, which moves the figures that sit on one code at one corner without mismatch: at ff_hot without load the output error went from 10.12 to 10.26 mV (the pending row regulates_load_range), and at 1 mA from 2.96 to 3.20 mV.
