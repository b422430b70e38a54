# Corner crossings

The four corners of signoff/corners.limits.toml pair slow silicon with cold or hot at the lowest supply and fast silicon with heat at the highest supply, and move resistors and capacitors with the transistors. The specification's ranges allow other pairings. `make crossings` runs the shortest bench of each block once at six of them, outside CI, through corners/crossings.toml, which includes signoff/talon_rail.toml and adds these corners:

| crossing | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_1v95 | ss | 1.95 | -20 | high |
| ff_hot_1v5 | ff | 1.5 | 85 | low |
| ss_cold_rc_low_1v5 | ss | 1.5 | -20 | low |
| ss_cold_rc_low_1v95 | ss | 1.95 | -20 | low |
| ff_hot_rc_high_1v5 | ff | 1.5 | 85 | high |
| ff_hot_rc_high_1v95 | ff | 1.95 | 85 | high |

The benches are calibrate (the whole circuit with its logic), loop, loadstep, swing, cz_ratio, ea_bias, dac_range, mux and comparator, with four mismatch samples for the rows that have samples. The drift benches were not run at the crossings, because each holds a code across the whole temperature range already.

## Results

The run of 2026-12-25 (`make crossings`, `signoff sim` on 4 cores, 59 minutes) simulated pass_device and rzcz from their extracted layouts and every other block from its schematic, because ea and trim_dac were drawn after it started. ea's dac_bias feed was still 0.42 um wide then (doc/notes/cal-dac-range-samples.md), so the dac_range figures below are from the narrower trim range. Every row is shown at every crossing, whatever corners CI judges it at, and a figure outside the row's limit is in bold. The table was typed out by scripts/crossings_table.py from build/crossings/spec/values.csv.

| row | limit | ss_cold_1v95 | ff_hot_1v5 | ss_cold_rc_low_1v5 | ss_cold_rc_low_1v95 | ff_hot_rc_high_1v5 | ff_hot_rc_high_1v95 |
|---|---|---|---|---|---|---|---|
| output_error | at most 8 mV | 1.361 | 2.04 | 1.244 | 0.995 | 1.785 | 2.89 |
| regulates_typical | at most 8 mV | 0.623 | 1.285 | 0.258 | 0.627 | 0.923 | 1.542 |
| regulates_corners | at most 8 mV | 0.623 | 1.285 | 0.258 | 0.627 | 0.923 | 1.542 |
| startup_time | at most 40 us | 23.51 | 23.51 | 23.51 | 23.51 | 23.51 | 23.51 |
| quiescent_current | at most 120 uA | 118.3 | 107.2 | 119.5 | **121.6** | 104.2 | 105.8 |
| phase_margin | at least 40 deg | 48.08 | 66.35 | 43.78 | 44.88 | 66.95 | 66 |
| load_step_undershoot | at most 250 mV | 112.3 | 181.7 | 115.9 | 114.4 | 174.9 | 179.2 |
| load_step_overshoot | at most 250 mV | 150.7 | 226.6 | 146.2 | 145 | 228.8 | 235.1 |
| regulates_load_range | at most 8 mV | 0.701 | 2.328 | 0.368 | 0.732 | 2.392 | **10.95** |
| inrush_current | none (mA) | 11.22 | 8.637 | 7.801 | 11.23 | 8.634 | 12.14 |
| tail_headroom | at least 50 mV | 124.8 | 187.5 | 121.4 | 125.1 | 187.2 | 192.3 |
| cascode_headroom | at least 50 mV | 112.3 | **15.55** | 73.23 | 74.27 | **-26.11** | **-89.33** |
| ea_slew_current | none (uA) | 9.567 | 8.503 | 10.82 | 11.03 | 7.032 | 6.198 |
| dac_range | at most 1 | 0.3438 | 0.4029 | 0.3649 | 0.3457 | 0.335 | 0.327 |
| dac_range_sigma | sigma at most 0.25 | 0.141 | 0.1663 | 0.1704 | 0.1524 | 0.1534 | 0.1469 |
| cz_over_gate_cap | at least 10 | 15.02 | 11.86 | 11.93 | 11.98 | 14.86 | 14.71 |
| mux_on_resistance | at most 5000 Ohm | 294.9 | 1319 | 4346 | 294.9 | 1319 | 346.5 |
| comparator_resolves | at least 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| comparator_decision_time | at most 250 ns | 1.359 | 1.735 | 4.804 | 1.359 | 1.735 | 0.9242 |
| gate_low_margin | at least 100 mV | 407.8 | 410.7 | 156 | 441.5 | 385.3 | 878.1 |
| gate_high_margin | at least 50 mV | 339.1 | **-45.01** | 434.9 | 374.9 | **-97.88** | **-200.7** |
| vout_at_ready | at most 12 mV | 0 | 0 | 0 | 0 | 0 | 0 |

## Trim range at every supply and temperature end

The table above holds dac_range figures of an earlier, smaller trim range. `make dac-crossings` runs the DAC range bench alone, 24 mismatch samples each, at the six crossings above and at seven more that pair tt, ss and ff with both supply ends and both temperature ends (tt_cold_1v5, tt_cold_1v95, tt_hot_1v5, tt_hot_1v95, ss_hot_1v95, ff_cold_1v5 and ff_cold_1v95; resistors and capacitors follow the transistors). The figures below are from `signoff sim corners/crossings.toml dac_range` on 2026-12-26 at those thirteen crossings and at the four corners of CI, with ea and trim_dac extracted (37.8 minutes of CPU). The share is the offset at code 16 over half the range between the crossings at codes 0 and 31, and the rows hold its sigma to 0.25 and 4/3 of its mean plus or minus four sigma within 0.967, the 15 of the 15.5 LSB of a half range that the tighter side offers. The last column is the largest share of any sample.

| corner or crossing | vin (V) | temperature (C) | offset mean / sigma (mV) | LSB at ea's input (mV) | share sigma | 4/3 of the mean +- 4 sigma, larger side | largest share |
|---|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | -0.84 / 3.96 | 1.586 | 0.163 | 0.699 | 0.304 |
| ss_cold | 1.5 | -20 | -0.87 / 4.16 | 1.539 | 0.176 | 0.756 | 0.318 |
| ss_hot | 1.5 | 85 | -0.93 / 3.92 | 1.581 | 0.161 | 0.697 | 0.298 |
| ff_hot | 1.95 | 85 | -0.96 / 3.81 | 1.637 | 0.151 | 0.658 | 0.268 |
| ss_cold_1v95 | 1.95 | -20 | -0.89 / 4.30 | 1.670 | 0.168 | 0.718 | 0.304 |
| ff_hot_1v5 | 1.5 | 85 | -1.06 / 3.68 | 1.534 | 0.156 | 0.686 | 0.286 |
| ss_cold_rc_low_1v5 | 1.5 | -20 | -0.71 / 3.55 | 1.306 | 0.178 | 0.761 | 0.326 |
| ss_cold_rc_low_1v95 | 1.95 | -20 | -0.68 / 3.67 | 1.418 | 0.169 | 0.719 | 0.315 |
| ff_hot_rc_high_1v5 | 1.5 | 85 | -1.46 / 4.26 | 1.776 | 0.156 | 0.697 | 0.285 |
| ff_hot_rc_high_1v95 | 1.95 | 85 | -1.61 / 4.39 | 1.894 | 0.151 | 0.677 | 0.283 |
| tt_cold_1v5 | 1.5 | -20 | -0.88 / 4.03 | 1.505 | 0.174 | 0.751 | 0.318 |
| tt_cold_1v95 | 1.95 | -20 | -0.88 / 4.16 | 1.631 | 0.166 | 0.713 | 0.306 |
| tt_hot_1v5 | 1.5 | 85 | -0.92 / 3.81 | 1.564 | 0.159 | 0.687 | 0.285 |
| tt_hot_1v95 | 1.95 | 85 | -0.80 / 3.93 | 1.670 | 0.153 | 0.655 | 0.283 |
| ss_hot_1v95 | 1.95 | 85 | -0.85 / 4.02 | 1.690 | 0.155 | 0.665 | 0.291 |
| ff_cold_1v5 | 1.5 | -20 | -0.85 / 3.85 | 1.458 | 0.172 | 0.742 | 0.314 |
| ff_cold_1v95 | 1.95 | -20 | -0.78 / 3.99 | 1.579 | 0.165 | 0.703 | 0.306 |

Every one holds both rows. The tightest is ss_cold_rc_low_1v5 (0.761), where low resistors shorten Rdeg and raise gm_ea, which shrinks the LSB and the input-referred offset alike.

## Cases outside a limit

The whole circuit calibrates, closes its loop and regulates at every crossing, and the loop keeps at least 43.8 degrees of phase margin (ss_cold_rc_low_1v5 at 1 mA, where low resistors shorten Rz and Rdeg). Four rows have figures outside their limits.

| row | crossing | figure | what was done |
|---|---|---|---|
| gate_high_margin | ff_hot_1v5, ff_hot_rc_high_1v5, ff_hot_rc_high_1v95 | -45.0, -97.9, -200.7 mV | Same cause as at ff_hot: at no load the leaky pass gate sits above ea's highest useful output. High resistors lower that output further, because Rcp's drop grows. Listed in signoff/pending with the row's figure at ff_hot, after the seven attempts of doc/loop_sizing.md. |
| regulates_load_range | ff_hot_rc_high_1v95, no load | 10.95 mV | The loop loses its gain where ea's output sits at its top, the consequence of the row above. Listed in signoff/pending. |
| cascode_headroom | ff_hot_1v5, ff_hot_rc_high_1v5, ff_hot_rc_high_1v95 | 15.6, -26.1, -89.3 mV | The row is judged at ss_cold, where the folding sources have least gate drive. At fast and hot crossings the no-load gate pushes ea's output cascode out of saturation, the same case as gate_high_margin. No separate mend. |
| quiescent_current | ss_cold_rc_low_1v95, no load | 121.6 uA | The specification sets the limit at typical, where the whole run on the extracted core reads 116.0 uA. Low resistors raise the divider's and bias branches' currents at 1.95 V. Recorded, not mended. |

No crossing was added to CI as a corner. The two rows that a crossing misses are already missed at ff_hot and stand in signoff/pending with their crossing figures.
