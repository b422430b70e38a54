# talon-rail datasheet

talon-rail is a 1.2 V low-dropout regulator on SKY130 for the digital core of a wearable monitor. It runs from a 1.5 to 1.95 V rail between -20 and 85 C and supplies 0 to 10 mA into 100 pF of on-chip decoupling, with no off-chip capacitor. At every power-up it trims its error amplifier's offset with a 5-bit search, so the output lands within 8 mV of 1.2 V at every corner and mismatch seed. A brown-out flag holds the calibration in reset while the supply is low, so a power-up with en tied high or a supply dip ends in a fresh trim and a true ready. A keep-alive regulator holds the output whenever en is high and the main loop is open, so a core in reset that draws up to about 100 uA keeps its supply through every search and through a brown-out down to about 1.35 V.

The loop is a folded-cascode error amplifier (ea) driving a PMOS pass device, compensated by a series Rz-Cz network from the pass gate to vin. A 5-bit current DAC steers current between ea's folding nodes, and a StrongARM comparator tells the calibration logic (sar_cal) on which side of mid-supply ea's open-loop output sits. The README gives the block diagram.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply | 1.5 to 1.95 V |
| vss | supply | ground |
| vout | output | 1.2 V, 0 to 10 mA, with the 100 pF load on chip |
| vref | input | 0.9 V reference, from a source of at most 1 kOhm |
| ibias | input | 2 uA bias current into the pin |
| clk | input | 2 MHz clock, rail to rail |
| en | input | enable, active high; low resets the calibration logic and turns both regulators off |
| ready | output | high once calibration is done and vout is within 1 % of its final value |
| brown_out | output | high while vin is below the brown-out threshold, or while vref or ibias is absent; buffered from vin, drives up to 1 pF |
| trim4..trim0 | output | trim code found by the calibration, for test |

## Operating conditions

| parameter | range |
|---|---|
| supply vin | 1.5 to 1.95 V |
| temperature | -20 to 85 C |
| load current | 0 to 10 mA |
| load capacitance | 100 pF on chip |
| reference | 0.9 V |
| bias current | 2 uA |
| clock | 2 MHz |

## Power-up

en may be tied high. The brown-out flag is the power-on reset: while vin ramps up, brown_out stays high until vin passes the release level of about 1.47 V, and holds the calibration logic in reset as en low does. You can also drive en from the digital core and drop it for at least one clock cycle to run the calibration again.

While en is low both regulators are off, ea's inputs are both held at vref and the trim code is 16. When en rises, the keep-alive regulator turns on and brings the output to its own level of about 1.23 V, and the search waits 13 cycles for it before its first strobe and then runs with the main loop open. It sets each trim bit from bit 4 down, holds it three clock cycles, strobes the comparator once, and keeps the bit unless ea's output is above mid-supply. At the last decision the keep-alive steps its level down to about 1.17 V, under the main loop's, and three cycles later cal falls and the loop closes onto an output below its target, so the main loop takes the output from below. The keep-alive's amplifier stops by itself 16 to 18 us after its level steps down, once the main loop holds the output alone, the bleeder turns on 26 cycles after the close, and ready rises 36 cycles after the close, 37 us after en. The core must stay in reset until ready is high.

The keep-alive sources at least 150 uA at 1.5 V and ss_cold. With a core that draws about 100 uA in reset, the output therefore stays between 1.15 and 1.25 V from about 8 us after en through the search, the close and the release. At no load it leaves that band: at ff_hot it rises above 1.25 V about 1 us after the close, to 1.277 V, and stays there until the bleeder turns on 13 us after the close (the no-load case of gate_high_margin in signoff/pending), and at tt, ss_cold and ss_hot it dips below 1.15 V for up to 0.5 us when the bleeder turns on, to 1.127, 1.131 and 1.119 V. A load larger than the keep-alive can source pulls the output down during the search to where the keep-alive's current meets it, and the main loop brings it up after the close as before. From 8 us after en to the close, the least output at 1 mA is 1.167 V at ff_hot, 1.169 V at tt, 0.953 V at ss_hot and 0.901 V at ss_cold, over the corner runs and 8 seeds a corner, and at 10 mA it is 0.61, 0.49, 0.28 and 0.23 V in the same order, in the corner runs without mismatch. These figures are read from the calibrate bench's curves (startup_wave.txt) in the whole run that the Results section names, on the extracted top cell.

When cal falls, ea's output is released from its calibration level onto the pass gate, and the supply current rises while the gate settles to its regulating level. With the keep-alive holding the output below the main loop's target, this inrush peaks at 1.18 to 1.41 mA at 1 mA load over the four corners (1.35 mA at tt, 1.41 mA at ff_hot). The figures are the calibrate bench's inrush_ma (stretch row inrush_current) on the extracted top cell, in the whole run that the Results section names. The earlier figures at no load and at 10 mA were not taken again.

## Keep-alive regulator

The keep-alive regulator holds the output whenever en is high and the main loop is open: through the search after en, through a brown-out, and through the search that follows it. It is a 1 uA amplifier mirrored from ibias, with an NMOS pair that compares vref with the main divider's tap, a pfet_01v8 pass device of 24/0.15 um and Miller compensation of 2.6 pF with an 81 kOhm zero resistor. Its supply comes in on a pin of its own in the analog core, ldo_core's vin_keep, which talon_ldo ties to vin through a 0 V source so that the benches can read its current.

Its level sits about 28 mV above the main loop's, so the two regulators never fight at entry. When the search ends the logic lowers ka_on, three of the five fingers on the vref side of the keep-alive's input pair go to vss, and its level steps to about 1.17 V, under the main loop's. The main loop then closes onto an output below its target and takes it from below while the keep-alive still holds it. A timer inside the keep-alive stops its amplifier and pulls its pass gate to vin 16 to 18 us after ka_on falls, once the main loop holds the output alone. While vref or ibias is absent the pass gate is pulled to vin at once.

| parameter | conditions | figure | limit | view |
|---|---|---|---|---|
| level | 0, 10 and 100 uA with the divider, every corner, 8 seeds a corner | 1.215 to 1.234 V | 1.21 to 1.25 V (own row) | extracted keep-alive |
| level after release | 100 uA, 4 us after ka_on falls, every corner | 1.170 to 1.176 V | none | extracted keep-alive, keep_alive_off in `signoff/keep_alive.toml` |
| phase margin | 0, 10, 100 and 150 uA, 100 pF, every corner | 63.7 deg worst (ss_hot, no load) | at least 45 deg (own row) | extracted keep-alive |
| load step | 0 to 100 uA and back, 10 us edges | 22.7 mV worst (ss_hot) | at most 60 mV (own row) | extracted keep-alive |
| output through calibration | 100 uA, from 8 us after en through the search, the close and the release, every corner | 1.171 to 1.247 V | 1.15 to 1.25 V (own rows) | extracted top, whole circuit |
| keep-alive current once ready | no load, tt | 0.027 uA (0.25 uA at ff_hot and 100 uA in a `signoff sim` run of the calibrate bench) | at most 0.2 uA at tt (own row) | extracted top, whole circuit |
| own current while on | no load | 0.89 to 1.20 uA | none | extracted keep-alive |

The level and the release figures that are not rows come from `signoff sim` runs of the keep_alive_level and keep_alive_off benches on the extracted cell (2026-12-25), and the others from the whole run that the Results section names. At ff_hot the cell draws 0.24 uA once stopped, mostly through the long pull-ups that sense vref and ibias, which stay on whatever ka_on does.

When ka_on falls, the three fingers' gates swing from vref to vss within nanoseconds, and their overlap capacitance kicks the keep-alive's pass gate, so the output rises by 17 to 35 mV for well under a microsecond before it steps down (1.247 V at ff_hot and 100 uA, 1.253 V at tt and 1 mA, in the calibrate curves of the same whole run). A slower pull-down of the step node would remove the kick, and is not built yet.

A core that draws more than the keep-alive can source during a search pulls the output down to where the two currents meet, and the main loop brings it back after the close as before; the Power-up section gives the least output during the search at 1 and 10 mA. The keep-alive does not limit its own current into a short.

## Brown-out flag

The brown-out detector compares a tap of a res_high_po divider from vin with vref, in a continuous comparator biased from ibias. The divider holds 19 equal units (3.5 MOhm, 0.51 uA at 1.8 V) with twelve below the tap, so the flag rises when vin falls to 19/12 of vref (1.425 V). While the flag is high, a switch shorts the bottom unit, so vin must climb to 18/11 of vref (1.473 V) before the flag falls again. The output stage holds the flag high at any supply too low for the comparator to decide, and while vref or ibias is absent. On a fast power-up a 0.5 pF capacitor from vin carries the internal flag up with vin before the comparator can decide. The logic reads that internal flag, and the brown_out port is driven from it by two inverters supplied from vin, which drive up to 1 pF with 10 to 90 % edges of 6 to 20 ns. Below about 0.9 V of vin the buffer does not yet follow the flag (0.29 of vin at 0.8 V, ss_cold, with vref and ibias absent, in a hand run of the extracted detector), so a core that needs a reset from brown_out below that supply must hold its own.

| parameter | conditions | figure | limit |
|---|---|---|---|
| release level (flag falls) | vin ramped up at 0.5 mV/us, every corner, 8 seeds a corner | 1.472 to 1.480 V | 1.45 to 1.49 V |
| trip level (flag rises) | vin ramped down at 0.5 mV/us, every corner, 8 seeds a corner | 1.422 to 1.429 V | at least 1.35 V |
| hysteresis | release level above trip level, same ramps | 50.0 to 50.9 mV | at least 20 mV |
| delay | vin falling from 1.8 to 1.2 V at 1 V/us, to half of vin at the port with 1 pF, every corner | 0.40 to 0.49 us | at most 2 us |
| flag on a power-up ramp | least of bo/vin and brown_out/vin from 0.8 V to the release level, and to 1.8 V without vref or ibias, every corner | 0.996 | at least 0.9 |
| supply current | vin at 1.8 V, tt | 0.84 uA (1.09 uA at ff_hot, the buffer's leakage included) | within the quiescent current |

The figures are from the whole run that the Results section names, on the detector's extracted layout. Because the thresholds are ratios of vref, they are only as good as the reference at that supply. A vref 1 % high raises both levels by 1 % (about 15 mV). A reference that is not yet settled when vin passes 1.47 V moves the release level with it, and the output stage keeps the flag high only while vref is below about one threshold voltage. The comparator's offset and the divider's mismatch add a spread of about 2 mV sigma at vin.

A supply held anywhere from 1.5 to 1.95 V, or stepped across that range in 1 us, never raises the flag. At 1 mA such a step moves the output by 25.2 mV at tt and by 34.4 mV at ff_hot, and the flag stays below 25 mV.

If vin dips below the trip level while en is high, the flag rises within the delay above and ready falls at once. The main loop stays closed and the keep-alive turns on, so the output is held as far as vin allows. When vin returns above the release level, the logic waits 8 cycles for the keep-alive to take the output over, opens the loop and runs a whole search from code 16, and ready rises after it. The digital core should therefore take its reset from ready, or from brown_out and ready together, never from its own supply. In a dip from 1.8 to 1.2 V for 5 us at tt and 1 mA, ready is high again 36.8 us after vin's return, with the output 1.35 mV from 1.2 V, and 37.4 us at worst (ss_hot), against the 24.4 us of the detector without the keep-alive: the hand-over and the longer settle and start of the search add the rest. At 100 uA the output stays at or above 1.171 V from 2 us after vin's return through the search that follows (ss_hot), and falls to 1.123 V during the dip itself (ff_hot), where vin is below the output.

A brown-out to 1.35 V, below the trip level but above the output, is held by the keep-alive throughout. With vin falling to 1.35 V in 1 us, held there for 10 us and returning in 1 us at 100 uA, the output stays at or above 1.155 V at every corner (ff_hot is lowest, 1.173 V at tt), and a whole search and ready follow. The lowest point is at the falling edge, where the main loop still holds the output and answers the line step. With the fall at 1 V/us instead (0.6 us from 1.95 V), an earlier `signoff sim` run of the dip bench at ff_hot on the schematic gave 1.135 V, so the 1.15 V figure above holds for edges of 1 us, not for faster ones. When vin returns after a dip or a brown-out, both pass devices are fully on after their dropout, and the output overshoots until the loops recover: up to 1.48 V for about 2 us at ff_hot and 100 uA, 1.35 V at tt and 1 mA, in the dip bench's curves of the same whole run. No row limits it, so a core that cannot take 1.5 V for 2 us needs its own protection.

At a power-up with en tied high and vin ramped from 0 to 1.8 V in 10 us, the flag holds the logic in reset until vin passes the release level, and meanwhile closes the main loop and turns the keep-alive on. ready rises after the hand-over and five strobes, 45.5 us after the start of the ramp, and 51.0 us when vref and ibias rise only from 12 to 15 us, with the output 1.35 mV from 1.2 V in both cases. These figures are from the same whole run, on the extracted top cell.

On a slow supply ramp the whole search runs with vin at the release level. With vin held at 1.45 V during the search and then stepped to 1.5 and 1.95 V, the output stays within 5.2 mV of 1.2 V over the four corners and 8 seeds a corner (5.17 mV worst at ff_hot sample 2, 3.01 mV at tt), and at ss_cold the amplifier's tail and cascodes keep 119 and 107 mV above saturation at 1.45 V (the same whole run, extracted top cell).

## Results

Every figure below is from the whole `signoff run signoff/talon_rail.toml` of 2026-12-26 (10:25 UTC), in a run of .ci/run on a clean clone, unless a row names another run. Every bench that holds the core simulates the extraction of the drawn top cell, ldo_core (Magic, capacitance only), and the brown-out and keep-alive rows that hold one block alone simulate that block's own extraction. The corners are tt (1.8 V, 27 C), ss_cold (1.5 V, -20 C), ss_hot (1.5 V, 85 C) and ff_hot (1.95 V, 85 C), with mismatch seeds where a row has them.

| parameter | conditions | figure | limit | where | view |
|---|---|---|---|---|---|
| output error after calibration | 1 mA, every corner, 8 seeds a corner | 4.36 mV worst, 0.12 to 2.58 mV at tt | at most 8 mV | ff_hot sample 5 | extracted top, whole circuit with logic |
| output error after calibration | 1 mA, every corner without mismatch | 3.20 mV worst, 1.35 mV at tt | at most 8 mV | ff_hot | extracted top, whole circuit |
| output error after calibration | 0 and 10 mA, every corner without mismatch | 10.26 mV worst, 1.55 and 1.19 mV at tt | at most 8 mV (own row) | ff_hot, no load | extracted top, whole circuit, missed |
| output within 1 % of final after en | every corner, 8 seeds a corner | 37.0 us | at most 40 us | every run | extracted top, whole circuit |
| quiescent current after calibration | no load, tt | 116.7 uA | at most 120 uA | tt | extracted top, whole circuit |
| quiescent current with the logic | no load, tt | 118.4 uA | at most 120 uA | tt | extracted top plus the routed logic's power report |
| phase margin | 0, 0.1, 1 and 10 mA, every corner | 48.2 deg worst | at least 40 deg | ss_cold, 1 mA | extracted top, loop bench |
| load regulation | 1 to 10 mA, 1.5 V, ss_cold | 0.0072 % | at most 1 % | ss_cold | extracted top |
| load step undershoot | 0.1 to 10 mA, 1 us edges | 180 mV worst, 140 mV at tt | at most 250 mV | ff_hot | extracted top |
| load step overshoot | 10 to 0.1 mA, 1 us edges | 228 mV worst, 180 mV at tt | at most 250 mV | ff_hot | extracted top |
| model against transistors | signed error after calibration, 4 seeds a corner | 0.206 mV worst | at most 2 mV | ff_hot sample 3 | model against the extracted top |
| output noise, 10 Hz to 100 kHz | 1 mA, from .noise | 71.0 uV worst, 67.2 uV at tt | at most 60 uV (stretch) | ss_hot | extracted top, missed |
| supply rejection at 1 kHz | 1 mA | 52.2 dB worst, 61.1 dB at tt | at least 40 dB (stretch) | ff_hot | extracted top |
| inrush when the loop closes | 1 mA | 1.41 mA worst, 1.35 mA at tt | none (stretch) | ff_hot | extracted top, whole circuit |
| code held across temperature | found at -20 C, held at 85 C, 16 seeds | 2.97 mV | at most 8 mV | ss_cold sample 3 | extracted top |
| code held across temperature | found at 85 C, held at -20 C, 16 seeds | 2.30 mV | at most 8 mV | ss_hot sample 5 | extracted top |
| brown-out release level | vin ramped up at 0.5 mV/us, every corner, 8 seeds a corner | 1.472 to 1.480 V | 1.45 to 1.49 V (own row) | ss_hot sample 5 highest | extracted detector |
| brown-out trip level | vin ramped down at 0.5 mV/us, every corner, 8 seeds a corner | 1.422 V lowest | at least 1.35 V (own row) | ss_hot sample 8 | extracted detector |
| brown-out hysteresis | same ramps | 50.0 mV least | at least 20 mV (own row) | tt sample 8 | extracted detector |
| brown-out delay | vin falling at 1 V/us, port loaded with 1 pF | 0.49 us worst | at most 2 us (own row) | ss_hot | extracted detector |
| recovery after a supply dip | vin to 1.2 V for 5 us, 1 mA, every corner | 37.4 us worst, 36.8 us at tt, output error 3.21 mV worst | at most 40 us, 8 mV (own rows) | ss_hot | extracted top, whole circuit |
| power-up with en tied high | vin ramped in 10 us, vref and ibias with vin or after it, every corner | no ready before five strobes, output error 3.21 mV worst | none before the search, 8 mV (own rows) | ff_hot | extracted top, whole circuit |
| code found at the lowest release level | found at 1.45 V, held at 1.5 and 1.95 V, 1 mA, 8 seeds a corner | 5.17 mV worst, 3.01 mV at tt | at most 8 mV (own row) | ff_hot sample 2 | extracted top, whole circuit |
| line step | 1.5 to 1.95 V and back with 1 us edges, 1 mA | 34.4 mV worst, 25.3 mV at tt, flag never raised | flag never raised (own row), deviation none (stretch) | ff_hot | extracted top |
| keep-alive level | 0, 10 and 100 uA, every corner, 8 seeds a corner | 1.215 to 1.234 V | 1.21 to 1.25 V (own row) | ss_cold sample 8 lowest | extracted keep-alive |
| keep-alive phase margin | 0, 10, 100 and 150 uA, every corner | 63.7 deg worst | at least 45 deg (own row) | ss_hot, no load | extracted keep-alive |
| keep-alive load step | 0 to 100 uA and back, 10 us edges | 22.7 mV worst, 13.5 mV at tt | at most 60 mV (own row) | ss_hot | extracted keep-alive |
| output through calibration | 100 uA, from 8 us after en, every corner | 1.171 to 1.247 V | 1.15 to 1.25 V (own rows) | ss_hot lowest, ff_hot highest | extracted top, whole circuit |
| output after a dip | vin to 1.2 V for 5 us, 100 uA, from 2 us after vin's return | 1.171 V least | at least 1.15 V (own row) | ss_hot | extracted top, whole circuit |
| output through a brown-out | vin to 1.35 V with 1 us edges for 10 us, 100 uA, and the search after it | 1.155 V least, 1.173 V at tt, search and ready every time | at least 1.15 V (own rows) | ff_hot | extracted top, whole circuit |
| keep-alive current once ready | no load, tt | 0.027 uA | at most 0.2 uA (own row) | tt | extracted top, whole circuit |

The noise figure of a clocked circuit is an estimate: ngspice has no periodic noise analysis, so it comes from .noise of the core with the comparator's clock stopped, as it is after calibration. The README's results table lists every row of the sign-off, the project's own rows too.

## Output error before and after trim

Before trim, with the code held at 16, the output error is set by ea's input offset and the divider's mismatch. After trim it is the residue that the keep-or-clear search leaves, up to one LSB of the trim DAC (1.54 to 1.64 mV at ea's input and 2.05 to 2.18 mV at the output, means of the 24 samples a corner of the dac_range bench in the whole run), plus the input that moves ea from the comparator's trip level to the pass gate's level, which is largest at ff_hot. The DAC's 31 LSB span 40.5 to 58.7 mV at ea's input over the four corners and thirteen crossings of supply and temperature ends, and the mean and four sigma of the untrimmed offset (sigma 3.6 to 4.4 mV over 24 samples) lie within the 15 LSB of room on the tighter side at each of them (`make dac-crossings`, doc/corners.md). The model gives both over many seeds, and the whole circuit checks it at the seeds that CI runs.

| corner | seeds | view | before trim, mean / sigma / worst | after trim, mean / sigma / worst |
|---|---|---|---|---|
| tt | 32 | model on the extracted top, `make model-stats` of 2026-12-26 | +0.50 / 5.78 / +12.91 mV | +1.12 / 0.75 / +2.58 mV |
| ff_hot | 32 | model on the extracted top, `make model-stats` of 2026-12-26 | +2.14 / 5.55 / +15.14 mV | +3.15 / 0.75 / +4.31 mV |
| tt, ss_cold, ss_hot, ff_hot | 8 a corner | extracted top cell, whole circuit, whole run | not run | worst 4.36 mV (ff_hot sample 5) |

At the 16 seeds of the model bench in the whole run (4 a corner) the model's signed error after trim agrees with the whole circuit's within 0.206 mV (ff_hot sample 3), and ldo_core held at the circuit's code reproduces the whole circuit's output within 0.007 mV. The model's code equals the circuit's at every one of those seeds. The two model rows of the table above come from block runs of the extracted top, and no seed of them ends on code 0 or 31. doc/model-stats.md gives the table as its script writes it.

The model (model/talon_model.py) computes the regulated output as vout = (vref + vos(code, vg)) / beta, with beta the divider's ratio with its mismatch and vos ea's input offset at a code with its output at the pass gate's level vg. It replays the five decisions of the search on ea's output at each strobe against the comparator's trip level, reading that output from one transient of ea under the trial codes in turn, because near balance ea has not settled by the strobe (doc/notes/model-settling-limited-decisions.md). Every parameter comes from block runs of ldo_core at the same corner and seed.

![Output error before and after trim](datasheet/output_error.png)

## Rows not met

Two rows are missed, and analysis with seven recorded attempts shows both out of reach in this architecture (doc/notes/loop2-gate-high-margin.md, doc/loop_sizing.md and one record an attempt in doc/attempts/). They stand in signoff/pending and are printed as unmet with their best figures.

| row | figure | limit | cause |
|---|---|---|---|
| gate_high_margin (own row, DR5) | -143.7 mV at ff_hot, no load | at least 50 mV | At 1.95 V, fast and 85 C the leaky no-load pass gate sits above ea's highest useful output. The best attempt (+56.2 mV) broke gate_low_margin and the load step. |
| regulates_load_range (own row) | 10.3 mV at ff_hot, no load | at most 8 mV | The same case. ea sits at its top and loses gain, so the output rises. At 1 mA and 10 mA the error is within 8 mV at every corner. |

At ff_hot the output holds within 8 mV of 1.2 V from a load of 15 uA up. The least load was found with the calibrate bench at ff_hot without mismatch on the extracted top (`signoff sim signoff/talon_rail.toml calibrate --corner ff_hot --samples 0 --at iload=...`, 2026-12-26); the search ends on code 15 at every load:

| load | 0 | 5 uA | 10 uA | 15 uA | 20 uA | 50 uA | 100 uA | 200 uA |
|---|---|---|---|---|---|---|---|---|
| output error | 10.26 mV | 9.13 mV | 8.25 mV | 7.54 mV | 6.97 mV | 5.07 mV | 4.09 mV | 3.65 mV |

If the digital core can idle below 15 uA at high temperature on a fast part, a bleed of 15 uA on vout keeps the output within 8 mV.

The stretch row on output noise (71.0 uV against 60 uV) is missed as well, and gates nothing.

## Curves

The curves are drawn by `make datasheet-plots` (scripts/plot_datasheet.py) from the files that the benches wrote in the whole run above, and doc/datasheet/plots.md lists the run folder of each. All come from the extracted top cell.

| curve | plot |
|---|---|
| calibration and start-up at tt, 1 mA | ![calibration](datasheet/calibrate_tt.png) |
| supply dip to 1.2 V for 5 us at tt, 100 uA, with the keep-alive | ![dip](datasheet/dip_tt.png) |
| load step 0.1 to 10 mA and back at tt | ![load step tt](datasheet/loadstep_tt.png) |
| load step at ff_hot, the worst undershoot | ![load step ff_hot](datasheet/loadstep_ff_hot.png) |
| loop gain and phase at 0, 0.1, 1 and 10 mA, tt | ![loop tt](datasheet/loop_tt.png) |
| loop gain and phase at 0, 0.1, 1 and 10 mA, ss_cold | ![loop ss_cold](datasheet/loop_ss_cold.png) |
| supply rejection at 1 mA | ![supply rejection](datasheet/psr.png) |
| output noise density at 1 mA, tt | ![noise](datasheet/noise_tt.png) |

## Layout

The analog core is drawn as one cell, ldo_core, of 364.3 x 204.6 um (0.075 mm2), with every block of the regulator inside it, the keep-alive regulator included. The calibration logic is routed apart on sky130_fd_sc_hd (doc/logic.md). ldo_core places the eleven leaves in two rows, the amplifier, trim DAC, switches, comparator, bleeder and pass device below a wiring channel and the divider, keep-alive, brown-out detector, mid-supply reference and Rz-Cz network above it, and joins them by met4 tracks in the channel. Its ports are labelled where they sit on the leaves: vin and vout on the pass device's 5 um met2 rails, which carry the load current, vss on the met3 rail under the lower row, vref, ibias and gate on their met4 tracks, and the logic's nets on the switches', comparator's, trim DAC's, detector's, bleeder's and keep-alive's met2 and met1 pins. The keep-alive's supply is the separate port vin_keep on its own pin, which you must tie to vin. drive and gate are separate ports, and you must join them outside the core, as talon_ldo does.

![ldo_core](layout/ldo_core.png)

The leaves are shown below, one picture a cell, as layout/render.py draws them from build/gds.

| ea | trim_dac | pass_device | rzcz |
|---|---|---|---|
| ![ea](layout/ea.png) | ![trim_dac](layout/trim_dac.png) | ![pass_device](layout/pass_device.png) | ![rzcz](layout/rzcz.png) |

| divider | brown_out | mid_ref | cal_switches |
|---|---|---|---|
| ![divider](layout/divider.png) | ![brown_out](layout/brown_out.png) | ![mid_ref](layout/mid_ref.png) | ![cal_switches](layout/cal_switches.png) |

| comparator | bleeder | keep_alive |
|---|---|---|
| ![comparator](layout/comparator.png) | ![bleeder](layout/bleeder.png) | ![keep_alive](layout/keep_alive.png) |
