# Regulation loop sizing

The loop is a folded-cascode error amplifier (ea) driving a PMOS pass device, with a series Rz-Cz network from the pass gate to vin. The feedback divider returns 0.75 of vout to ea's non-inverting input, and a bleeder mirrored from ibias sets the pass device's least current. Every sizing run below is on the schematic, and the last section gives the chosen sizes on the extracted core.

## Sizes

| block | device | size | reason |
|---|---|---|---|
| ea | input pair | nfet_01v8_lvt 20/1 a side | weak inversion keeps the source node high, so the tail keeps 121 mV of headroom at ss_cold |
| ea | tail | two nfet_01v8 5.2/2, 12.4 uA each | mirrored from the 1/2 bias diode |
| ea | Rdeg | res_high_po 0.35 x 8 um, about 7.4 kOhm | sets gm_ea without DC current; shorter than the first cut's 11 um since Cf gave back the phase margin |
| ea | Cf | cap_mim_m3_1 16 x 16 um, 0.5 pF, fold_b to vout | drives the gate during a fast output error with no quiescent current |
| ea | folding sources | pfet_01v8 80/1, about 22 uA each | low Vdsat, bias line 0.34 V above ground at ss_cold |
| ea | PMOS cascodes | pfet_01v8 80/0.5 | the replica under Rcp (2 uA, 150 mV) sets the sources' Vds |
| ea | NMOS mirror | nfet_01v8 8/2 under 8/0.5 cascodes | Rcn (150 mV) sets the load devices' Vds |
| ea | trim unit bias | two pfet_01v8 1.0/2 fingers into eight 0.5/4 units | LSB 2 Iu / gm_ea near 1.5 mV at ea's input, the mean and four sigma of offset within the range at every corner (notes/cal-dac-range-signed-share.md) |
| pass_device | ten groups | pfet_01v8 250/0.15, 2.5 mm | gate at 10 mA and ss_cold is 0.45 V |
| rzcz | Rz | res_high_po 1.41 x 55 um, about 12.7 kOhm | ea's current moves the gate through Rz during a step |
| rzcz | Cz | four cap_mim_m3_1 50 x 66 um, 26.5 pF | over eleven times the no-load gate capacitance with the drawn gate wiring |
| divider | four units and two dummies | res_high_po 2.85 x 215 um, about 25 kOhm | 12 uA, 620 um2 a unit |
| divider | Cff across the top unit | cap_mim_m3_1 16 x 16 um, 0.5 pF | cancels the tap pole against the mux and ea's input |
| bleeder | sink | nfet_01v8 18/2, 48 uA at tt | least pass current near 60 uA with the divider |

The unit trim current follows gm_ea. Two feed fingers of 1/2 um give the dac_bias diode 0.645 uA at tt, a unit current near 81 nA, and an LSB at ea's input of 1.59 mV at tt, 1.54 mV at ss_cold, 1.58 mV at ss_hot and 1.64 mV at ff_hot (means of the dac_range bench's 24 samples a corner, extracted ea and trim_dac). A 1 um pfet's current falls with temperature as gm_ea does, so the LSB moves by 4 % at most between -20 and 85 C at one process and supply.

## Loop split

The plan's first cut (Rz 3.5 kOhm, Cz 100 pF) was stable with a wide margin but missed the load step by a factor of 2.5. A wider Rz with a smaller Cz lets ea move the gate through Rz before Cz charges, at the cost of phase margin at 1 and 10 mA. Every row below is a hand run of the loop bench (four loads) and the loadstep bench at tt with nominal resistors and capacitors. Rz and Cz are given as res_high_po length at 1.41 um and as total MIM capacitance.

| Rz length (um) | Cz (pF) | Rdeg length (um) | bleeder width (um) | PM at 0, 0.1, 1, 10 mA (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|---|---|
| 15 | 100 | 14 | 12.5 | 61, 88, 104, 85 | 625 | 581 |
| 60 | 25 | 14 | 12.5 | 62, 64, 35, 34 | 206 | 232 |
| 120 | 12.5 | 14 | 12.5 | 53, 40, 20, 27 | 173 | 159 |
| 40 | 40 | 14 | 12.5 | 64, 77, 50, 42 | 245 | 308 |
| 60 | 25 | 30 | 12.5 | 60, 74, 57, 62 | 295 | 340 |
| 60 | 25 | 14 | 25 | 67, 62, 35, 34 | 186 | 221 |
| 60 | 25 | 7 | 12.5 | 63, 56, 22, 15 | 158 | 176 |
| 30 | 50 | 14 | 12.5 | 62, 81, 63, 49 | 288 | 372 |
| 45 | 35 | 14 | 12.5 | 64, 73, 45, 38 | 232 | 283 |
| 30 | 30 | 14 | 12.5 | 49, 70, 62, 49 | 279 | 308 |
| 45 | 25 | 14 | 12.5 | 56, 69, 44, 38 | 230 | 255 |
| 45 | 25 | 17 | 12.5 | 55, 70, 50, 45 | 250 | 279 |
| 45 | 25 | 17 | 18 | 60, 70, 50, 45 | 239 | 273 |
| 45 | 20 | 17 | 18 | 54, 67, 49, 45 | 237 | 254 |
| 45 | 17 | 17 | 18 | 50, 63, 49, 45 | 235 | 241 |
| 52 | 20 | 18 | 18 | 57, 66, 46, 44 | 231 | 251 |
| 45 | 22 | 17 | 18 | 57, 68, 50, 45 | 238 | 262 |
| 45 | 22 | 17 | 24 | 61, 69, 49, 45 | 227 | 256 |

Cz of 17 pF met every row at tt but gave a Cz to gate capacitance ratio of 9.1 (cz_ratio bench, tt), so Cz was raised to 22 pF. A bleeder of width 18 um drew 48 uA and left the core over the first cut's current budget, so it went back to 12 um. The second round returns it to 18 um within a core budget of about 115 uA at no load.

With a pass device of 2 mm instead of 2.5 mm (Rz 45 um, Cz 25 pF, Rdeg 17 um, bleeder 18 um) the phase margin at 10 mA fell to 38 degrees.

## Second round: tap pole, bleeder and gm_ea

The loop probe (ea, isolation switch, pass stage, divider and mux phases read at the crossover) showed that at 10 mA and tt the divider's tap pole took 18 degrees and ea's own folding nodes about 20 degrees at 20 MHz. A 0.5 pF MIM capacitor across the top divider unit cancels the tap pole, and it freed enough margin to lower Rdeg, which raises gm_ea and speeds the load step.

A crossed pair of small nfet_01v8_lvt devices from each input onto the far tail half was tried first, so that a large error steers the whole tail. It raised the small-signal gm_ea as much as the step current, because at 250 mV of output error the input is still inside the pair's linear range, and at equal phase margin it gave a worse step than a lower Rdeg. A larger tail (2 x 18 uA with 102 um folding sources) gave no better trade either, and both were dropped.

Every row below is a `signoff sim` run of the loop bench (four loads) and the loadstep bench on the schematic. Unless the change says otherwise, the pass device is 2.5 mm, Cz is 22 pF and the folding sources are 80/1. Rz and Rdeg are given as lengths (um) and the bleeder as width (um).

| change | corner | PM at 0, 0.1, 1, 10 mA (deg) | undershoot (mV) | overshoot (mV) |
|---|---|---|---|---|
| boost pair 2/2, Rdeg 17, Rz 45, bleeder 12 | tt | 54.1, 62.7, 31.7, 21.8 | 185 | 196 |
| boost pair 1/4, Rdeg 17 | tt | 51.9, 66.3, 43.6, 37.2 | 228 | 243 |
| boost pair 2/2, Rdeg 25 | tt | 53.1, 64.5, 37.1, 28.9 | 202 | 213 |
| boost pair 2/2, Rdeg 35 | tt | 52.3, 65.8, 41.7, 34.9 | 216 | 227 |
| as above, Cff 0.5 pF | tt | 53.2, 68.0, 51.1, 53.0 | 204 | 224 |
| as above, Cff 1 pF | tt | 54.0, 69.8, 52.4, 50.5 | 195 | 221 |
| as above, Cff 2 pF | tt | 55.8, 72.8, 49.5, 45.9 | 183 | 216 |
| boost 2/2, Rdeg 35, Cff 0.5 pF | ss_cold | 59.1, 64.1, 38.9, 41.7 | 159 | 181 |
| same | ss_hot | 53.4, 67.1, 48.1, 50.8 | 255 | 257 |
| same | ff_hot | 59.4, 70.8, 69.1, 72.6 | 259 | 281 |
| same, Rz 38 | ss_cold | 54.9, 66.0, 44.1, 44.3 | 171 | 191 |
| same, Rz 38 | ff_hot | 56.0, 68.3, 77.0, 78.4 | 277 | 293 |
| same, Rz 52 | ss_cold | 61.9, 61.1, 34.9, 39.8 | 151 | 173 |
| tail 2 x 18 uA, boost 1/4, Rdeg 20, Rz 38 | ss_cold | 53.4, 66.2, 45.1, 44.5 | 193 | 220 |
| same | ff_hot | 57.6, 67.9, 73.9, 74.5 | 269 | 285 |
| no boost, Cff 0.5 pF, Rdeg 17, Rz 45 | ss_cold | 57.1, 67.9, 47.9, 53.2 | 200 | 229 |
| same | ff_hot | 59.7, 71.3, 73.4, 77.3 | 281 | 307 |
| same, Rdeg 12 | ss_cold | 58.9, 64.9, 40.4, 43.0 | 168 | 194 |
| same, Rdeg 12 | ff_hot | 59.2, 70.2, 64.1, 66.3 | 247 | 270 |
| same, Rdeg 8 | ss_cold | 60.4, 61.1, 33.1, 33.1 | 139 | 163 |
| same, Rdeg 8 | ss_hot | 55.9, 65.2, 40.5, 40.2 | 216 | 233 |
| same, Rdeg 8, pass 2.0 mm | ss_cold | 61.9, 63.5, 32.9, 28.0 | 128 | 159 |
| Rdeg 10, Rz 45, bleeder 16 | ss_cold | 62.3, 62.6, 36.8, 38.3 | 147 | 175 |
| same | ff_hot | 58.9, 70.1, 60.1, 61.4 | 225 | 251 |
| same, pass 3 mm, Cz 26 pF | ss_cold | 64.2, 61.9, 37.4, 43.0 | 158 | 188 |
| same, pass 3 mm, Cz 26 pF | ff_hot | 64.1, 72.1, 60.6, 67.1 | 241 | 272 |
| same, folding sources 40/0.5 | ss_cold | 62.8, 64.2, 41.6, 47.3 | 146 | 175 |
| same, folding sources 40/0.5 | ff_hot | 71.5, 72.5, 66.7, 69.7 | 253 | 285 |
| Rz 38, Rdeg 8, bleeder 16 | ss_cold | 59.9, 63.6, 37.8, 35.4 | 143 | 169 |
| Rz 38, Rdeg 12, bleeder 16 | ss_cold | 58.4, 66.6, 45.5, 45.7 | 173 | 201 |
| Rz 38, Rdeg 12, bleeder 16 | ff_hot | 55.0, 69.1, 71.6, 71.5 | 257 | 278 |
| Rz 52, Rdeg 12, bleeder 16 | ss_cold | 64.0, 61.2, 36.2, 41.1 | 152 | 182 |
| Rz 42, Rdeg 11, bleeder 16 | ss_cold | 60.9, 64.8, 40.6, 41.7 | 159 | 187 |
| Rz 42, Rdeg 11, bleeder 16 | ss_hot | 55.9, 66.9, 47.9, 48.2 | 247 | 255 |
| Rz 42, Rdeg 11, bleeder 16 | ff_hot | 57.2, 70.0, 65.0, 65.8 | 239 | 263 |
| Rz 42, Rdeg 11, bleeder 16, Cff 1 pF | ss_cold | 62.2, 67.2, 40.7, 38.1 | 150 | 185 |
| Rz 42, Rdeg 11, bleeder 18 | ss_hot | 57.4, 67.0, 47.8, 48.2 | 242 | 254 |
| Rz 42, Rdeg 11, bleeder 18 | ff_hot | 57.6, 70.4, 65.0, 65.8 | 235 | 262 |

The folding sources at 40/0.5 gained 4 to 6 degrees at ss_cold by halving the capacitance at fold_a and fold_b, but they left 53 mV of cascode headroom at ss_cold and doubled their share of the offset, so they were not kept. The trade between the phase margin at 1 mA and ss_cold and the step at the hot corners follows the loop's speed, because the pass device's weak-inversion gm falls by 1.4 from -20 to 85 C. Every lever that speeds the hot step (lower Rdeg, longer Rz, smaller pass device, larger Cff) also lowers the margin at ss_cold, and the bleeder, which helps without that cost, is held by the quiescent current.

## Third round: pass device channel length

At L = 0.15 um the pass device leaks through DIBL at ff_hot, which is why its no-load gate sits near 1.77 V. A longer channel lowers that gate, and more groups hold the gate at 10 mA and ss_cold above ea's bottom swing. Each row below is a `signoff sim` run on the schematic with Cz raised to four cap_mim_m3_1 of 50 x 80 um (28.5 pF as the kit models it), so that Cz stays over ten times the larger gate capacitance, and with ea's NMOS loads at 16/1 and Rcn at 50 um, which lower ea's bottom swing at ss_cold from 0.335 V to 0.305 V. Rz is 40 um unless the row says otherwise.

| pass device | gate_high_margin at ff_hot (mV) | gate_low_margin at ss_cold (mV) | PM at 1 mA, ss_cold (deg) | undershoot at ss_hot (mV) | overshoot at ss_hot (mV) |
|---|---|---|---|---|---|
| 10 x 250/0.15 (present) | -137.7 | 120 | 41.9 | 248.6 | 256.1 |
| 10 x 250/0.15, Cz 28.5 pF, ea loads 16/1 | | | 42.9 | | |
| 13 x 250/0.18 | 39.8 | 115.0 | 35.2 | 297.6 | 273.9 |
| 13 x 250/0.18, Rz 27.5 um | | | 45.3 | 376.0 | 281.5 |
| 13 x 250/0.18, Rz 33 um | | | 40.1 | 332.2 | 278.5 |
| 11 x 250/0.18 | 51.8 | 101.4 | 35.1 | 282.1 | 272.8 |
| 10 x 250/0.18 | 58.7 | 93.3 | 35.3 | 274.0 | 272.3 |

The 11-group device at L = 0.18 um meets both gate margins, but it costs 7 degrees at 1 mA and ss_cold and 33 mV of undershoot at ss_hot, both of which the present device meets. The margin at 1 mA hardly moves with the number of groups and follows the channel length: the longer channel raises the pass stage's output resistance, so the loop's DC gain rises from 83 to 90 dB (loop bench, ss_cold, 1 mA) and the output pole falls towards the crossover. A shorter Rz buys the margin back only at a larger cost in the step. The present device was kept and the row stays open after four recorded attempts (bleeder 12 and 24 um, Rcp 50 um, pass channel 0.18 um); the remaining routes are an ea output stage that reaches within about 0.15 V of vin at ff_hot or a least current that tracks the pass device's leakage.

## Lead capacitor

The loop split above leaves the hot corners over the load-step limits, because after a release from 10 mA ea has only about 8.5 uA to raise the gate, and through Rz that current mostly charges Cz. A MIM capacitor Cf from vout to fold_b, the folding node on the side that raises the gate, turns a fast rise of vout into current at ea's output without any quiescent current. The same path is a second route from vout into the loop that bypasses fb_tap, so the loop bench now breaks the loop between the calibration switch's output (drive) and the pass gate, where every path crosses, and reads it by double injection there (DR14). On the first cut's sizes the new break reads the same margins as the old break at fb_tap (56.2, 68.0, 51.9 and 50.5 degrees at tt).

Every row is a run of the loop and loadstep benches with `signoff sim` on the schematic, Rz as res_high_po length at 1.41 um, Cf as the side of one square cap_mim_m3_1, and Cz units of 50 um by the given length. Phase margins are at 0, 0.1, 1 and 10 mA.

| Cf (um) | Rdeg (um) | Rz (um) | Cz unit (um) | corner | PM (deg) | undershoot, overshoot (mV) |
|---|---|---|---|---|---|---|
| none | 11 | 40 | 55 | tt | 56.2, 68.0, 51.9, 50.5 | 195, 220 |
| none | 11 | 40 | 55 | ss_cold | 61.2, 65.3, 41.8, 42.2 | 159, 189 |
| none | 11 | 40 | 55 | ss_hot | 56.1, 67.0, 49.4, 48.9 | 249, 256 |
| none | 11 | 40 | 55 | ff_hot | 56.4, 69.9, 67.0, 67.0 | 240, 265 |
| 16 | 11 | 40 | 55 | worst of four | 57.3 | 251 (ss_hot), 257 (ff_hot) |
| 23 | 11 | 40 | 55 | worst of four | 44 to 52 at 10 mA | 249 overshoot at ff_hot |
| 32 | 11 | 40 | 55 | worst of four | 36 to 41 at 10 mA | |
| 16 | 8 | 40 | 55 | worst of four | 49.9 | 234 overshoot at ff_hot |
| 16 | 6 | 40 | 55 | worst of four | 44.0 (ss_cold, 10 mA) | 218 overshoot at ff_hot |
| 23 | 8 | 40 | 55 | ss_cold | 39.7 at 10 mA | |
| 16 | 8 | 50 | 55 | tt | 64.0, 68.4, 55.6, 57.9 | 143, 175 |
| 16 | 8 | 50 | 55 | ss_cold | 66.7, 63.3, 47.1, 47.7 | 114, 146 |
| 16 | 8 | 50 | 55 | ss_hot | 64.6, 68.6, 54.6, 56.9 | 176, 212 |
| 16 | 8 | 50 | 55 | ff_hot | 62.7, 72.6, 66.2, 74.9 | 184, 219 |
| 16 | 8 | 50 | 62 | ss_cold, ff_hot | 47.1 worst | 184, 228 at ff_hot |
| 16 | 8 | 55 | 66 | tt | 68.9, 67.8, 53.3, 56.7 | 137, 179 |
| 16 | 8 | 55 | 66 | ss_cold | 69.0, 61.5, 45.1, 46.7 | 110, 148 |
| 16 | 8 | 55 | 66 | ss_hot | 69.2, 68.3, 52.4, 55.8 | 168, 215 |
| 16 | 8 | 55 | 66 | ff_hot | 68.8, 74.1, 63.4, 73.2 | 177, 226 |
| 16 | 8 | 60 | 66 | ss_cold | 43.4 at 1 mA | 106, 143 |

Cf of 16 um (0.5 pF), Rdeg of 8 um and Rz of 55 um were kept. The Cz unit grew from 55 to 66 um, so that Cz stays above eleven times the no-load gate capacitance at ff_hot once the drawn pass device adds its gate wiring (about 0.19 pF, layout-pass-gate-wiring.md). These sizes meet the margins aimed at before layout (45 degrees, 225 mV) at every corner except the overshoot at ff_hot, which is 1 mV over, and where the gate cannot reach its no-load level (below).

## Pass channel length with the lead capacitor

With Cf in place the pass device's channel length was tried again against gate_high_margin (ff_hot) and gate_low_margin (ss_cold). Each attempt is a run of the loop, loadstep, swing and cz_ratio benches at ss_cold and ff_hot on the schematic, with Cf 16, Rdeg 8 and Rz 50.

| attempt | pass device | Cz unit (um) | gate_high_margin at ff_hot (mV) | gate_low_margin at ss_cold (mV) | worst PM (deg) | overshoot at ff_hot (mV) |
|---|---|---|---|---|---|---|
| 0 | 10 x 250/0.15 | 62 | -138.4 | 121.5 | 47.1 | 228 |
| 1 | 11 x 250/0.18 | 80 | 56.2 | 73.5 | 41.1 (ss_cold, 1 mA) | 265 |
| 2 | 10 x 325/0.18 | 80 | 44.3 | 87.0 | 41.0 (ss_cold, 1 mA) | 271 |
| 3 | 10 x 300/0.17 | 72 | -4.9 | 101.7 | 42.6 (ss_cold, 1 mA) | 260 |

A longer channel cuts the leakage that holds the no-load gate near 1.77 V at ff_hot, but it raises the gate capacitance, which Cz must follow, and the larger Cz brings back the overshoot at ff_hot and costs 4 to 6 degrees at 1 mA and ss_cold. No length between 0.15 and 0.18 um meets both gate margins, and every one that helps the high margin breaks the gate low margin or the load step. The pass device stays at 10 x 250/0.15, and gate_high_margin and regulates_load_range stay open after these three attempts and the four of the first cut.

## Results on the extracted core

Figures of the chosen sizes (Cf 16 um, Rdeg 8 um, Rz 55 um, Cz units 50 x 66 um, pass device 10 x 250/0.15) from the whole `signoff run signoff/talon_rail.toml` of 2026-12-25, with ea, trim_dac, pass_device and rzcz simulated from their extracted layouts and the other blocks from their schematics.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| loop pm_deg at 0, 0.1, 1, 10 mA | 69.1, 66.5, 55.6, 65.8 | 68.3, 60.2, 49.0, 56.8 | 69.3, 66.7, 53.9, 63.5 | 71.2, 73.3, 64.9, 80.7 | at least 40 |
| loadstep undershoot_mv | 136.9 | 108.8 | 169.3 | 177.4 | at most 250 |
| loadstep overshoot_mv | 180.0 | 147.8 | 216.0 | 228.4 | at most 250 |
| cz_ratio cz_over_cg | 13.4 | 14.9 | 15.6 | 11.7 | at least 10 |
| noise noise_uvrms | 67.6 | 69.0 | 71.4 | 63.9 | at most 60 (stretch) |
| psr psr_db | 59.6 | 63.4 | 58.3 | 50.9 | at least 40 (stretch) |
| calibrate inrush_ma | 9.8 | 7.3 | 7.5 | 11.3 | none (stretch) |
| calibrate vout_error_mv, no load | 1.14 | 0.48 | 0.98 | 10.90 | at most 8 |
| swing gate_low_margin_mv | | 117.3 | | | at least 100 at ss_cold |
| swing gate_high_margin_mv | | | | -142.5 | at least 50 at ff_hot |

The phase margin, Cz ratio and both load-step rows are met at every corner on the extracted core. The layout moved the worst phase margin from 45.1 to 49.0 degrees (ss_cold, 1 mA), because the extracted Cz is about 1 pF larger (layout-rzcz-cz-low-corner.md). The overshoot at ff_hot (228.4 mV) stays 3 mV over the 225 mV aimed at before layout and 22 mV inside the row's limit. gate_high_margin and regulates_load_range at ff_hot stay open, as recorded above.

## Results on the drawn top

With every leaf drawn and ldo_core drawn as the top cell, the gate, drive, fold_b, ea_out and vout nets carry their extracted wiring instead of the cw_ estimates. The whole run of 2026-12-25 (19:16 UTC, clean clone) read a worst phase margin of 49.0 degrees (ss_cold, 1 mA), 178.5 mV of undershoot and 228.3 mV of overshoot (ff_hot), and Cz over Cg of 11.7 (ff_hot), within 0.1 degree and 1.2 mV of the figures on the extracted core with schematic leaves. No row that was met before was missed on the drawn top, so no sizing was changed. gate_high_margin (-142.7 mV) and regulates_load_range (10.93 mV) stayed open as recorded above.

The pass device was then drawn as 50 fingers of 50 um instead of 250 of 10 um, with the same width and length, to cut the instances of every whole-circuit run (doc/notes/layout-pass-device-wide-fingers.md). The kit's models give the wider fingers about 4 % less current at the same gate voltage (10.70 against 11.1 mA in full_load_current at ss_cold), which is closer to the schematic the loop was sized on. The whole run of 2026-12-25 (21:21 UTC, clean clone) read a worst phase margin of 48.8 degrees (ss_cold, 1 mA), 176.2 mV of undershoot and 226.9 mV of overshoot (ff_hot), Cz over Cg of 12.2 (ff_hot) and gate_low_margin 114.2 mV (ss_cold, against 117.3 mV). gate_high_margin (-138.2 mV) and regulates_load_range (10.10 mV) stay open.

## Results of the first cut

Figures of the first cut's sizes (Rz 40, Rdeg 11, bleeder 18, Cff 0.5 pF, no Cf) from `signoff sim` on the schematic. The calibrate figures are at tt without mismatch.

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| loop pm_deg at 0 mA | 56.2 | 61.2 | 56.1 | 56.5 | at least 40 |
| loop pm_deg at 0.1 mA | 68.0 | 65.3 | 67.0 | 69.9 | at least 40 |
| loop pm_deg at 1 mA | 52.0 | 41.9 | 49.5 | 67.2 | at least 40 |
| loop pm_deg at 10 mA | 50.6 | 42.3 | 49.0 | 67.2 | at least 40 |
| loop ugf_hz at 0, 0.1, 1, 10 mA (MHz) | 0.95, 2.1, 8.5, 19 | 1.1, 2.5, 9.2, 19 | 0.78, 1.7, 7.1, 16 | 0.78, 1.7, 7.3, 16 | |
| loadstep undershoot_mv | 195.0 | 159.1 | 248.6 | 240.3 | at most 250 |
| loadstep overshoot_mv | 220.5 | 189.0 | 256.1 | 264.9 | at most 250 |
| loadreg reg_pct | 0.014 | 0.008 | 0.021 | 0.045 | at most 1 at ss_cold |
| noise noise_uvrms | 79.5 | 81.8 | 84.2 | 73.6 | at most 60 (stretch) |
| psr psr_db | 60.1 | 63.8 | 57.9 | 51.8 | at least 40 (stretch) |
| ea_bias tail_headroom_mv | 155 | 121 | 126 | 192 | at least 50 at ss_cold |
| ea_bias cascode_headroom_mv | 87 | 108 | 95 | -51 | at least 50 at ss_cold |
| ea_bias slew_ua | 8.5 | 8.5 | 7.6 | 7.2 | |
| cz_ratio cz_over_cg | 11.7 | 13.1 | 13.8 | 10.2 | at least 10 |
| swing gate_low_margin_mv | 564 | 120 | 255 | 894 | at least 100 at ss_cold |
| swing gate_high_margin_mv | 157 | 406 | 67 | -138 | at least 50 at ff_hot |
| calibrate vout_error_mv (1 mA) | 0.89 | | | | at most 8 |
| calibrate trim_code | 15 | | | | |
| calibrate iq_ua (no load) | 112.6 | | | | at most 120 |

The phase margin rows and both load-step rows are met at tt and ss_cold. The load step misses at the hot corners, by 6 mV of overshoot at ss_hot and by 15 mV at ff_hot, and the attempts above bound what the present loop can reach without a larger least current.

The swing bench now takes ea's lowest and highest output as the levels where its gain, from a DC sweep of the input with ea driving the pass gate, falls to half of its value at mid-supply. The DC floor, which the first cut used, reaches near ground because the gate draws no current. With this definition the gate at no load at ff_hot (1.77 V from 1.95 V) sits 138 mV above ea's highest useful output (1.63 V), where the PMOS cascode of ea's output has left saturation (ea_bias cascode headroom of -51 mV at ff_hot). A bleeder of 12 um gave -160 mV, a bleeder of 24 um gave -120 mV, and a shorter Rcp (50 um) gave -143 mV (swing bench, ff_hot, schematic), so the row is not met. Closing it needs either several times the least current, a pass device whose threshold rises at ff_hot, or an output stage for ea that reaches within about 0.15 V of vin, and each of these touches the current budget or the gate margin at ss_cold (120 mV against a limit of 100 mV).

The output noise is above the stretch limit because ea's input-referred noise is large at a transconductance of 0.088 mS.
