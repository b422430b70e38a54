# Keep-alive regulator

keep_alive holds vout whenever ka_on is high, from vin alone, while the main loop is open or powered down. It reads the main divider's tap and adds no feedback network of its own. When ka_on falls it steps its level below the main loop's, keeps regulating for 16 to 18 us while the main loop takes the output from below, and then stops by itself.

## Circuit

An OTA of 1 uA, mirrored from ea's bias diode, compares fb_tap with vref on an NMOS pair in weak inversion. The fb_tap side is 18 um wide (three fingers of 6/2 um). The other side is five fingers of 6/2 um: two always on vref and three on the node step. While ka_on is high a transmission gate (xstep_n, xstep_p) puts step on vref, so 30 um face 18 um and the pair balances with fb_tap about 17 mV above vref. The output then sits near 1.222 V at tt, above the main loop's 1.2 V at every seed. The offset grows with temperature (nVt ln 5/3), so the level is lowest at ss_cold and highest at 85 C. A pfet_01v8_lvt mirror loads the pair, and its output drives the gate of a 24/0.15 um pfet_01v8 pass device. Cc (36 x 36 um MIM, about 2.6 pF) in series with Rz (81 kOhm of res_high_po) runs from the gate to vout. The output pole lies near 16 kHz at no load and moves up with the load, so Cc makes the gate node dominant and Rz's zero near 760 kHz restores the phase lost to the output pole at light load.

A bias-present block (xok_ref, xok_bias against the long pull-ups xweak_ref and xweak_bias, then an inverter) sets ok only while vref and the bias are both present. While ok is low, xabsent pulls the pass gate to vin at once, whatever ka_on does. With ka_on high and vref absent the amplifier still draws its tail current, but the pass device stays off.

| port | direction | use |
|---|---|---|
| vin | supply | 1.35 to 1.95 V |
| vss | ground | substrate tap |
| vout | output | regulated output, 0 to 150 uA of load plus the divider |
| vref | input | 0.9 V reference, gate and transmission gate only |
| ibias | input | gate of ea's bias diode (nfet_01v8 1/2 um at 2 uA), gate only |
| fb_tap | input | main divider's tap, gate only |
| ka_on | input | logic at vin level, high = on |

## Release and stop

When ka_on falls, xstep_off pulls step to vss and only 12 um face 18 um. The pair then balances with fb_tap about 22 mV below vref, and the keep-alive's own level drops to about 1.17 V, under the main loop's. The keep-alive still holds the output at that level, so the main loop, which closes with its error amplifier at its top rail, takes the output from below at its own pace (keep-alive-gate-release.md).

The amplifier runs on from a timer. While ka_on is high, xrun_up holds node run at vin. When ka_on falls, xrun_on connects run to two 0.5/20 um devices in series that mirror ibias, and they discharge run's 19 x 19 um MIM capacitor at about 0.1 V/us. A long inverter (0.42/8 and 0.5/8 um, so the slow edge draws little through it) and a minimum one square run into on. While on is high the tail conducts. When on falls the tail opens, xcut pulls node_d to vin so the mirror carries nothing, and xoff pulls the pass gate to vin. If ka_on rises again before that, xrun_up recharges run at once and the amplifier never stops.

The keep_alive_off bench measures the release on two copies of the cell. One holds its output alone on the divider, 100 pF and 100 uA, and gives the released level 4 us after ka_on falls (released_level_v, which must lie between 1.15 and 1.19 V). The other has vout tied to 1.2 V through 1 kOhm with 100 uA of load, and gives the time from ka_on falling to on falling (on_fall_us) and to its supply current falling under 0.5 uA (stop_us).

## Layout

layout/keep_alive.py draws the cell at 64.85 x 70.80 um. The devices fill the lower 33 um: the NMOS row over the only substrate tap along the bottom edge, the run sink's two 20 um gates in one diffusion above the input pair, twelve met3 tracks that carry the shared nets between the rows, the PMOS row with the long pull-ups over the mirror, and the well tap. The run capacitor, Rz and Cc sit above the well tap. Every port is a 0.8 x 0.8 um met2 pin on the bottom edge.

| port | pin centre x (um) |
|---|---|
| ibias | 2.31 |
| vss | 5.90 |
| vref | 9.64 |
| fb_tap | 18.485 |
| vin | 25.95 |
| ka_on | 34.05 |
| vout | 63.80 |

The input pair is two diffusions of fingers on step, vref, fb_tap and then step, fb_tap, fb_tap, vref, step, so that every shared drain joins fingers of one side. The two vref fingers lie symmetric about the pair's centre. The five vref-side fingers, which are all on vref while ka_on is high, and the three fb_tap fingers have their centroids 0.66 um apart, because two odd counts cannot be mirrored about one centre without dummies. The mirror is drawn as before, as D O O D fingers of 4/4 um. The pass gate (gate) and on are labelled on met2 in the top cell, for the benches that probe them.

## Figures

Each figure comes from `signoff sim signoff/keep_alive.toml BENCH --corner CORNER -D worker=_kc` on the bench named, with `--at iload=...` for the loads listed and `--samples 8` for the seed spreads. Figures marked extracted use the layout drawn by layout/keep_alive.py, and those marked schematic add `--schematic`. The supply is the corner's (1.8, 1.5, 1.5 and 1.95 V), except in the 1.35 V case.

| figure | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| level at 0 / 10 / 100 uA, extracted (V) | keep_alive_level | 1.2257 / 1.2253 / 1.2238 | 1.2212 / 1.2207 / 1.2189 | 1.2304 / 1.2297 / 1.2276 | 1.2314 / 1.2308 / 1.2291 |
| level at 0 / 10 / 100 uA, schematic (V) | keep_alive_level | 1.2223 / 1.2219 / 1.2203 | 1.2165 / 1.2160 / 1.2141 | 1.2264 / 1.2257 / 1.2235 | 1.2296 / 1.2290 / 1.2272 |
| level over 8 seeds at 0 and 100 uA, extracted (V) | keep_alive_level | 1.2211 to 1.2283 | 1.2162 to 1.2239 | 1.2246 to 1.2334 | 1.2264 to 1.2340 |
| level over 8 seeds at 0, 10 and 100 uA, schematic (V) | keep_alive_level | 1.2179 to 1.2239 | 1.2116 to 1.2181 | 1.2211 to 1.2281 | 1.2248 to 1.2311 |
| phase margin at 0 / 10 / 100 / 150 uA, extracted (deg) | keep_alive_loop | 67.3 / 81.1 / 109.3 / 112.9 | 68.5 / 83.4 / 112.5 / 116.2 | 63.7 / 79.2 / 107.6 / 110.5 | 66.1 / 77.6 / 101.4 / 104.4 |
| phase margin at 0 / 10 / 100 / 150 uA, schematic (deg) | keep_alive_loop | 66.3 / 80.1 / 108.2 / 111.8 | 67.7 / 82.7 / 111.8 / 115.4 | 62.8 / 78.3 / 106.7 / 109.7 | 65.1 / 76.6 / 100.4 / 103.4 |
| crossover at no load, extracted (kHz) | keep_alive_loop | 349 | 349 | 231 | 334 |
| load step 0 to 100 uA and back, 10 us edges, extracted (mV) | keep_alive_step | 13.5 | 13.2 | 22.7 | 15.3 |
| load step, schematic (mV) | keep_alive_step | 13.1 | 12.8 | 22.0 | 14.7 |
| pass current, gate at its lowest, set point, extracted (uA) | keep_alive_drive | 2090 | 576 | 665 | 3145 |
| pass current, gate at its lowest, 1.35 V in, 1.17 V out, extracted (uA) | keep_alive_drive | 338 | 221 | 321 | 455 |
| own current on, no load, extracted (uA) | keep_alive_level | 1.02 | 0.93 | 0.89 | 1.20 |
| current once stopped, vout at 1.2 V, extracted (uA) | keep_alive_off | 0.024 | 0.00005 | 0.0013 | 0.236 |
| current with ka_on high and vref absent, extracted (uA) | keep_alive_off | 0.99 | 0.92 | 0.88 | 1.09 |
| current with ka_on high and no bias, extracted (uA) | keep_alive_off | 0.0001 | 0.00003 | 0.0005 | 0.069 |
| gate below vin, worst of the off cases, extracted (mV) | keep_alive_off | 0.001 | 0.001 | 0.002 | 0.001 |
| take-over, ka_on high to 100 uA, extracted (us) | keep_alive_off | 3.30 | 4.53 | 4.48 | 2.34 |
| released level, 4 us after ka_on falls, extracted (V) | keep_alive_off | 1.1738 | 1.1759 | 1.1696 | 1.1705 |
| released level, schematic (V) | keep_alive_off | 1.1704 | 1.1711 | 1.1655 | 1.1687 |
| on falling after ka_on, extracted (us) | keep_alive_off | 16.98 | 15.92 | 18.26 | 17.73 |
| stop, supply current under 0.5 uA, extracted (us) | keep_alive_off | 17.91 | 17.37 | 19.58 | 18.86 |

The stop figures are from `signoff sim signoff/keep_alive.toml keep_alive_off` at the four corners on the extracted cell with the run capacitor at 19 x 19 um (23:42 UTC). The other figures above were taken with it at 17 x 17 um, which changes nothing but the timer. The capacitor was enlarged after whole-circuit runs on the extracted top: at ss_cold the main loop needs about 13 us from ka_on falling to take the output, and with a 15 x 15 um capacitor the keep-alive stopped first and the output fell to 1.085 V. On the smaller capacitors, over 8 seeds at tt, keep_alive_off gave a released level of 1.1702 to 1.1796 V on the extracted cell and 1.1672 to 1.1765 V on the schematic.

The take-over is measured with vout tied to 1.2 V through 1 kOhm. Before ka_on rises that tie alone carries the load and the divider, so vout starts at 1.088 V and the OTA is fully unbalanced. With the tie at 100 Ohm, where the OTA sees only its own offset, the take-over is slower: a copy of the keep_alive_off run deck with that tie gave 6.9 us at tt and 9.0 us at ss_hot on the extracted cell. Allow for that when you count cycles for a brown-out hand-over from a closed main loop.

## Known limits

The extracted cell stops 1.2 to 1.6 us later than the schematic. Its netlist adds 44 fF to run (32 fF of it to vss), about 7 % of the 17 x 17 um capacitor of that run, which accounts for about 1 us of the difference. The logic raises ready 19.5 us after ka_on falls, so at ss_hot the extracted cell's supply current falls under 0.5 uA about 0.1 us after ready.

The bias-present block no longer depends on ka_on, so its long pull-ups draw from vin all the time: 0.024 uA at tt and 0.24 uA at ff_hot once the keep-alive has stopped.

While vin ramps with neither vref nor the bias present, ok_n rises only once the long pull-ups conduct, which for the same devices in brown_out is from about 1.05 V at ss_cold (brown-out-power-up-ss-cold.md), and until then xabsent does not hold the pass gate at vin. vout cannot exceed vin in that window, but this case has not been simulated.
