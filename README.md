# talon-rail

talon-rail is a capacitor-less 1.2 V low-dropout regulator on SKY130 for the digital core of a wearable monitor. It runs from a 1.5 to 1.95 V rail between -20 and 85 C, and supplies 0 to 10 mA into 100 pF of on-chip decoupling with no off-chip capacitor. At every power-up it trims its error amplifier's offset by a successive-approximation search, so the output lands within 8 mV of 1.2 V. A brown-out flag holds the search in reset while the supply is low, so a power-up with en tied high or a supply dip ends in a fresh trim and a true ready. A small keep-alive regulator holds the output near 1.2 V whenever en is high and the main loop is open, during every search and through a brown-out, so a core in reset that draws up to about 100 uA keeps its retained state.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide: ports, operating conditions, the power-up rule, results, the output error before and after trim, and the main curves.

A folded-cascode error amplifier (ea) drives a PMOS pass device. A series Rz-Cz network from the pass gate to vin puts a zero near the output pole at light load, and at heavy load the pass device's own gate capacitance moves the Rz pole onto that zero (self-compensation, after "Self Compensating ON Chip LDO Voltage Regulator in 180nm", Section II). A 5-bit current DAC steers current between ea's folding nodes, and a clocked StrongARM comparator tells the calibration logic which side of mid-supply ea's open-loop output sits. The keep-alive regulator (keep_alive) is a 1 uA amplifier with its own small pass device and Miller compensation, set about 28 mV above the main loop while ka_on is high and stepped below it when the search ends.

```
 vref ──┬──────────────────────────┐
        │   cal_switches  ┌──────┐ │           vin ──────────┬──────────┐
 fb ────┴──[mux]── inp ───┤+     │ │   ┌─[isolation]─ gate ┤ pass     │
             vref ─ inn ──┤-  ea ├─┼───┤  [pull-up]    │   │ device   │
               trim_dac ──┤      │ │   │              rzcz └────┬─────┘
                          └──────┘ │  comparator ◄─ mid_ref     │ vout ── 100 pF, load
                         ea_out ───┴──► cmp ──► sar_cal         │
 fb ◄── divider 1.2 V to 0.9 V, bleeder ◄───────────────────────┘

 vin ── divider ── tap ──┤+ brown_out ├── bo ──► sar_cal reset ──[buffer]──► brown_out port
                 vref ───┤-           │

 fb ──┤ keep_alive ├── vout          sar_cal ── ka_on ──► keep_alive, bleed_off ──► bleeder
 vref ┤ 1 uA, 150 uA pass │
```

## Results

Every figure below is from `signoff` with the kit's models. Every block is drawn, and each bench simulates what its last column says: a bench that holds the core simulates the extraction of the drawn top cell, ldo_core (Magic, capacitance only), with the real wiring of the gate, drive, ea_out, fold_b and vout nets, and a bench that holds one leaf alone simulates that leaf's extraction. The DAC range bench places ea, trim_dac and cal_switches one by one instead of the top, because it solves operating points only, where the top's capacitance and the leaves that draw no current from ea's output and folding nodes change nothing (doc/notes/dac-range-leaves.md). The whole-circuit rows run talon_ldo with sar_cal in Icarus through ngspice's d_cosim. "At tt" is the typical corner (tt, 1.8 V, 27 C); "Worst" is over the corners tt, ss_cold (1.5 V, -20 C), ss_hot (1.5 V, 85 C) and ff_hot (1.95 V, 85 C), with mismatch samples where a row has them.

<!-- results table, typed out by make results -->
| Row | Limit | At tt | Worst | Where | Status | Blocks simulated from layout |
|---|---|---|---|---|---|---|
| Output error after calibration at 1 mA, every corner and mismatch seed, whole circuit on transistors | at most 8 mV | 0.116 to 2.581 (8 samples) | 4.361 | ff_hot sample 5 | met | ldo_core, the drawn top |
| Whole circuit calibrates, closes its loop and regulates at 1 mA, typical corner | at most 8 mV | 1.351 | 1.351 | tt | met | ldo_core, the drawn top |
| Whole circuit calibrates, closes its loop and regulates at 1 mA, every corner without mismatch | at most 8 mV | 1.351 | 3.204 | ff_hot | met | ldo_core, the drawn top |
| Output within 1% of final, calibration done, after enable, whole circuit on transistors | at most 40 us | 37.01 to 37.01 (8 samples) | 37.009 | ss_cold sample 7 | met | ldo_core, the drawn top |
| Supply current after calibration at no load, whole circuit on transistors | at most 120 uA | 116.7 | 116.71 | tt iload=0.0 | met | ldo_core, the drawn top |
| Regulation loop phase margin at loads of 0, 0.1, 1 and 10 mA with 100 pF | at least 40 deg | 69.04, 65.64, 54.65, 67.42 | 48.17 | ss_cold iload=0.001 | met | ldo_core, the drawn top |
| Output at 10 mA against its value at 1 mA | at most 1 % | 0.01318 | 0.007247 | ss_cold | met | ldo_core, the drawn top |
| Undershoot for load steps between 0.1 and 10 mA with 1 us edges, both directions | at most 250 mV | 140 | 180.31 | ff_hot | met | ldo_core, the drawn top |
| Overshoot for load steps between 0.1 and 10 mA with 1 us edges, both directions | at most 250 mV | 180.3 | 228.05 | ff_hot | met | ldo_core, the drawn top |
| Model's signed post-calibration output error against the whole circuit on transistors, seed by seed | at most 2 mV | 0.0008169 to 0.002006 (4 samples) | 0.20573 | ff_hot sample 3 | met | ldo_core |
| Integrated output noise 10 Hz to 100 kHz at 1 mA, estimated from .noise | at most 60 uV | 67.18 | 71.029 | ss_hot | missed (stretch) | ldo_core, the drawn top |
| Supply rejection at 1 kHz and 1 mA | at least 40 dB | 61.11 | 52.192 | ff_hot | met (stretch) | ldo_core, the drawn top |
| Failed checks of the self-checking logic bench and its reset test | at most 0 | 0 | 0 | tt | met | none (logic) |
| Worst setup slack of the routed logic, slow and fast corners | at least 0 ns | 243.2 | 243.23 | tt | met | none (logic) |
| Worst hold slack of the routed logic, slow and fast corners | at least 0 ns | 0.09 | 0.09 | tt | met | none (logic) |
| Routing and design-rule violations of the logic's layout | at most 0 | 0 | 0 | tt | met | none (logic) |
| Whole circuit calibrates and regulates within 8 mV of 1.2 V at no load and at 10 mA, every corner without mismatch | at most 8 mV | 1.553, 1.19 | 10.256 | ff_hot iload=0.0 | missed | ldo_core, the drawn top |
| The code that the whole circuit's search ends on is one that the model's replay gives, seed by seed (DR7) | at least 1 | 1 to 1 (4 samples) | 1 | tt sample 1 | met | ldo_core |
| Model's post-calibration output error at 1 mA, typical corner without mismatch | at most 8 mV | 1.353 | 1.3526 | tt | met | ldo_core |
| Peak supply current after cal falls, while the pass gate climbs from ea's low rail to its regulating level, for the datasheet (DR15) | none (mA) | 1.345 | 1.3454 | tt | measured (stretch) | ldo_core, the drawn top |
| Error amplifier tail Vds above Vdsat (DR4) | at least 50 mV | 154.8 | 119.3 | ss_cold | met | ldo_core, the drawn top |
| Least Vds above Vdsat of the PMOS folding sources and cascodes (DR4) | at least 50 mV | 92.63 | 111.44 | ss_cold | met | ldo_core, the drawn top |
| Peak output current of the error amplifier for a 100 mV input step, into the pass gate (DR8) | none (uA) | 9.208 | 9.2076 | tt | measured (stretch) | ldo_core, the drawn top |
| Untrimmed offset as a share of the trim DAC's half range, every sample, within the 15 LSB of room on the tighter side | at most 0.967 | 0.004031 to 0.3037 (24 samples) | 0.31753 | ss_cold sample 20 | met | ea, trim_dac, cal_switches |
| Sigma of the signed untrimmed offset as a share of the DAC's half range | sigma at most 0.25 | 0.1627 | 0.17636 | ss_cold, sigma of 24 samples | met | ea, trim_dac, cal_switches |
| Mean and four sigma of the signed untrimmed offset within the DAC's room on each side: 4/3 of the signed share, mean +- 3 sigma, within 15 of the half range's 15.5 LSB | 3sigma at least -0.967, 3sigma at most 0.967 | -0.6989, 0.6031 | -0.75628 | ss_cold, 3sigma of 24 samples | met | ea, trim_dac, cal_switches |
| Cz against the pass device's no-load gate capacitance (DR1) | at least 10 | 14.02 | 12.22 | ff_hot | met | ldo_core, the drawn top |
| Feedback mux on-resistance at 0.9 V, which keeps the tap's pole far above the crossover (DR2, DR3) | at most 5000 Ohm | 436.5 | 4346.1 | ss_cold | met | cal_switches |
| Comparator decides 1 mV of overdrive right in both polarities | at least 1 | 1 | 1 | tt | met | comparator |
| Clock edge to output at 1 mV of overdrive, within the strobe's high phase | at most 250 ns | 2.294 | 9.072 | ss_cold | met | comparator |
| Pass gate at 10 mA above the error amplifier's lowest output (DR4) | at least 100 mV | 561.5 | 118.92 | ss_cold | met | ldo_core, the drawn top |
| Error amplifier's highest output above the pass gate at no load (DR5) | at least 50 mV | 150.6 | -143.72 | ff_hot | missed | ldo_core, the drawn top |
| Output at the rise of ready against its final value, 1 % of 1.2 V (DR10) | at most 12 mV | 0.012 | 0.063 | ss_hot | met | ldo_core, the drawn top |
| Output error at 1 mA and 85 C with the code found at -20 C | at most 8 mV | 0.6568 to 3.323 (16 samples) | 2.97 | ss_cold hold_temp=85 sample 3 | met | ldo_core, the drawn top |
| Output error at 1 mA and -20 C with the code found at 85 C | at most 8 mV | 0.02132 to 2.589 (16 samples) | 2.2992 | ss_hot hold_temp=-20 sample 5 | met | ldo_core, the drawn top |
| After vin dips to 1.2 V for 5 us, ready falls, a whole search runs again and ready rises | at least 1 | 1 | 1 | tt | met | ldo_core, the drawn top |
| Output error at 1 mA after the search that follows a supply dip | at most 8 mV | 1.352 | 3.206 | ff_hot | met | ldo_core, the drawn top |
| Time from vin's return after a dip to ready high with the output within 8 mV of 1.2 V | at most 40 us | 36.81 | 37.41 | ss_hot | met | ldo_core, the drawn top |
| ready high before a whole search at a power-up with en tied high, vin ramped from 0 in 10 us (DR22) | at most 0 | 0, 0 | 0 | tt late_bias=0 | met | ldo_core, the drawn top |
| ready high at the end of a power-up with en tied high | at least 1 | 1, 1 | 1 | tt late_bias=0 | met | ldo_core, the drawn top |
| Output error at 1 mA after a power-up with en tied high | at most 8 mV | 1.352, 1.352 | 3.206 | ff_hot late_bias=0 | met | ldo_core, the drawn top |
| Output error at 1.5 and 1.95 V, 1 mA, with the code found with vin held at 1.45 V (DR21) | at most 8 mV | 0.822 to 3.005 (8 samples) | 5.17 | ff_hot sample 2 | met | ldo_core, the drawn top |
| Calibration completes with vin held at 1.45 V, the lowest release level (DR21) | at least 1 | 1 to 1 (8 samples) | 1 | tt sample 1 | met | ldo_core, the drawn top |
| Error amplifier tail Vds above Vdsat with vin at 1.45 V (DR21) | at least 50 mV | 151.4 | 118.85 | ss_cold vdd=1.45 | met | ldo_core, the drawn top |
| Least Vds above Vdsat of the PMOS folding sources and cascodes with vin at 1.45 V (DR21) | at least 50 mV | 89.58 | 106.66 | ss_cold vdd=1.45 | met | ldo_core, the drawn top |
| Brown-out flag raised while vin steps between 1.5 and 1.95 V with 1 us edges at 1 mA | at most 0 | 0 | 0 | tt | met | ldo_core, the drawn top |
| Output deviation while vin steps between 1.5 and 1.95 V with 1 us edges at 1 mA, for the datasheet | none (mV) | 25.3 | 25.302 | tt | measured (stretch) | ldo_core, the drawn top |
| Supply at which the brown-out flag falls on a ramp up at 0.5 mV/us, every corner and mismatch sample | at least 1.45, at most 1.49 V | 1.473 to 1.479 (15 samples) | 1.4798 | ss_hot sample 5 | met | brown_out |
| Supply at which the brown-out flag rises on a ramp down at 0.5 mV/us, every corner and mismatch sample | at least 1.35 V | 1.423 to 1.429 (16 samples) | 1.4222 | ss_hot sample 8 | met | brown_out |
| Release level above the trip level, both read on ramps slow enough that the comparator's delay adds nothing | at least 20 mV | 50.01 to 50.44 (8 samples) | 50.011 | tt sample 8 | met | brown_out |
| Brown-out flag at half of vin after vin crosses the trip level, falling from 1.8 to 1.2 V at 1 V/us | at most 2 us | 0.4132 | 0.494 | ss_hot | met | brown_out |
| Least bo/vin on power-up ramps from 0.8 V, up to the release level with ibias and vref, and up to 1.8 V without either | at least 0.9 | 0.9977 | 0.99628 | ss_hot | met | brown_out |
| Brown-out detector's current from vin at 1.8 V, within the quiescent current budget | at most 1 uA | 0.8444 | 0.84439 | tt | met (stretch) | brown_out |
| Calibration logic's supply current at 1.8 V, clock running, idle after calibration, from the routed netlist's power report | none (uA) | 1.732 | 1.732 | tt | measured (stretch) | none (logic) |
| Keep-alive's output at 0, 10 and 100 uA with the divider, above the main loop's 1.208 V at every seed (DR28) | at least 1.21, at most 1.25 V | 1.22 to 1.228 (24 samples) | 1.2149 | ss_cold iload=0.0001 sample 8 | met | divider, keep_alive |
| Keep-alive loop phase margin at 0, 10, 100 and 150 uA with the divider and 100 pF | at least 45 deg | 67.27, 81.07, 109.2, 112.9 | 63.732 | ss_hot iload=0.0 | met | divider, keep_alive |
| Keep-alive's output for a load step from 0 to 100 uA and back with 10 us edges, against its level before the step (DR32) | at most 60 mV | 13.54 | 22.703 | ss_hot | met | divider, keep_alive |
| Least output at 100 uA from 8 us after en through the search, the close and the keep-alive's release | at least 1.15 V | 1.173 | 1.1707 | ss_hot iload=0.0001 | met | ldo_core, the drawn top |
| Highest output at 100 uA from 8 us after en through the search, the close and the keep-alive's release | at most 1.25 V | 1.243 | 1.2466 | ff_hot iload=0.0001 | met | ldo_core, the drawn top |
| Least output at 100 uA from 2 us after vin returns from a dip to 1.2 V through the search that follows | at least 1.15 V | 1.173 | 1.1707 | ss_hot iload=0.0001 | met | ldo_core, the drawn top |
| Least output at 100 uA while vin falls to 1.35 V, below the trip level, with 1 us edges for 10 us, and through the search that follows | at least 1.15 V | 1.173 | 1.1552 | ff_hot dip_level=1.35 dip_width=1e-05 edge_time=1e-06 iload=0.0001 | met | ldo_core, the drawn top |
| After vin falls to 1.35 V with 1 us edges for 10 us at 100 uA, ready falls, a whole search runs again and ready rises | at least 1 | 1 | 1 | tt dip_level=1.35 dip_width=1e-05 edge_time=1e-06 iload=0.0001 | met | ldo_core, the drawn top |
| ka_on falls before ready rises at the end of a search at 1 mA | at least 1 | 1 | 1 | tt | met | ldo_core, the drawn top |
| Keep-alive's current from vin at no load once ready is high, whole circuit on transistors | at most 0.2 uA | 0.02745 | 0.027455 | tt iload=0.0 | met | ldo_core, the drawn top |

The table was typed out by `make results` (scripts/results_table.py) from the whole `signoff run` of 2026-12-26 and, for the rows that the configuration sets at other corners, `signoff sim --corner tt` runs of their benches.
<!-- end of results table -->

Rows that are still missed are listed with their figures in signoff/pending, and no release is cut while one stands there.

## Layout

Every block of the core is drawn with klayout.db by one file of layout/ for each cell, on the shared device drawing of layout/devices.py, and `make gds` writes the cells into build/gds (never committed). ldo_core is the top cell: it places the eleven leaves in two rows on either side of a wiring channel and joins them by explicit straps, one met4 track a net in the channel, met3 and met2 drops from the pins that face it, and met5 over a leaf for a pin on its far edge. drive and gate stay two pins, joined only in talon_ldo, so the loop bench can break the loop there (DR23), and inp, ea_out, fold_b and mid carry labels for the benches that force or read them.

The core measures 364.3 x 204.6 um, 0.075 mm2, and the calibration logic is routed apart from it (doc/logic.md). Each cell and the top have their own sign-off configuration of kind analog (signoff/CELL.toml), with DRC in the kit's KLayout and Magic decks, LVS by Magic and Netgen, and one row on a bench that holds only that cell. Every bench of signoff/talon_rail.toml that holds the core simulates the extraction of the drawn top (Magic, capacitance only), and a bench that holds one leaf alone simulates that leaf's extraction.

![ldo_core](doc/layout/ldo_core.png)

| cell | picture | size (um) | drawn as | own row, extracted figure at its worst corner |
|---|---|---|---|---|
| ea | ![ea](doc/layout/ea.png) | 44.5 x 43.2 | input pair as A B B A over B A A B with dummy poly at the ends, split tails on separate diffusions, Cf on the met3-met4 MIM | ea_open_loop_gain, 54.8 dB at ff_hot (at least 52) |
| trim_dac | ![trim_dac](doc/layout/trim_dac.png) | 26.6 x 32.9 | 31 units in a 3 x 11 array inside a ring of dummies, point-symmetric so every bit's centroid is the centre | trim_dac_monotonic, 0.90 of a mean step at ss_cold (at least 0.5) |
| pass_device | ![pass_device](doc/layout/pass_device.png) | 42.5 x 51.5 | 50 fingers of 50 um in five groups of ten, each group between two well taps, gate bars at both ends joined by trunks at both sides, alternating vin and vout met2 strips over the fingers, met2 rails 5 um wide for 10 mA at 85 C; turned a quarter in the top | full_load_current, 10.7 mA at ss_cold with 0.3 V dropout (at least 10) |
| rzcz | ![rzcz](doc/layout/rzcz.png) | 114.6 x 137.2 | Rz in three straight segments joined on met1, Cz as four MIM units on one met3 plate | cz_at_gate, 24.7 pF at ff_hot (at least 20) |
| divider | ![divider](doc/layout/divider.png) | 138.6 x 45.4 | eight units of 2.85 x 107.5 um laid flat in the order B B B A A B B B between end dummies (DR24), Cff on a MIM beside them | divider_ratio_error, 1.4e-11 % at ss_hot (at most 0.05 %) |
| bleeder | ![bleeder](doc/layout/bleeder.png) | 8.7 x 12.7 | two fingers of 9 um over a p-tap, and the series switch as two fingers of 8 um in a well tied to vout | bleeder_sink_current, 54.1 uA at ss_cold, 40.7 uA at ff_hot (36 to 57 uA) |
| comparator | ![comparator](doc/layout/comparator.png) | 28.2 x 12.0 | core mirrored about the tail, input pair as single 0.5 um lvt fingers with dummy poly at both ends (DR25), the cross-coupled nets swapping tracks at the centre | comparator_decision_in_strobe, 9.0 ns at ss_cold (at most 250 ns) |
| mid_ref | ![mid_ref](doc/layout/mid_ref.png) | 26.3 x 57.1 | each leg as four 50 um segments interleaved with the other's between dummies, switches and buffers beside them, the hold capacitor on a MIM above | mid_level, 2.70 mV at ss_cold (at most 20 mV) |
| cal_switches | ![cal_switches](doc/layout/cal_switches.png) | 20.6 x 27.1 | each lvt NMOS switch in its own p-well pocket inside deep n-well, its body strapped to the net it passes, each PMOS switch in a well tied to its body net | mux_on_resistance, 4346 Ohm at ss_cold (at most 5000 Ohm) |
| brown_out | ![brown_out](doc/layout/brown_out.png) | 90.2 x 111.5 | 19 units of two 100 um segments with a dummy between every two, the seven units above the tap in the middle, the comparator's pair and loads side by side, the port's two-inverter buffer at the end of the device column | bo_delay, 0.50 us at ss_hot into 1 pF (at most 2 us) |
| keep_alive | ![keep_alive](doc/layout/keep_alive.png) | 67.5 x 70.8 | input pair as five vref and three tap fingers of 6/2 um in two diffusions with the fixed vref fingers symmetric about the centre, the mirror and the pass device beside them, the timer's capacitor, Rz and Cc on MIM and poly above | keep_alive_phase_margin, 63.8 deg at ss_hot with no load (at least 45 deg) |
| ldo_core | top, above | 364.3 x 204.6 | the leaves in two rows on a met4 channel, drive and gate apart, the keep-alive's supply on its own port vin_keep | core_phase_margin, 48.2 deg at ss_cold and 1 mA (at least 40 deg) |

The figures are from the `signoff run` of each configuration in the clean-clone run that the Getting started section names. `make pictures` renders the pictures with layout/render.py.

## Getting started

You need a machine of the project's chip image: ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, KLayout, Magic, Netgen, the sky130A PDK in $PDK_ROOT, and `signoff`, the project's sign-off command. `make setup` installs the Debian packages the scripts use and stops if a tool of the image is missing. Both commands below run it first.

| command | what it does |
|---|---|
| `make calibrate` | builds the logic for cosimulation and runs the whole circuit's power-up calibration at typical, printing the output error (vout_error_mv) and the trim code (trim_code) |
| `make test` | builds everything, runs the project's tests and `signoff run` on every configuration in signoff/, then prints signoff/pending |

`.ci/run`, which runs `make test`, took 14.2 minutes on 8 cores on a clean clone with an empty HOME on 2026-12-26 (10:25 UTC), with 84.6 minutes of user CPU time, and 14.0 minutes with 83.3 minutes of user CPU time when run again at 10:41 UTC after changes to comments and documents only, with the same figures; both are within the project's budget of 110 minutes, and the figures of the table are from the first. The costliest benches were calibrate (48 runs, about 17 minutes), the model bench (17, about 17), supply_drift (32, about 12), dac_range (96, about 9) and dip (12, about 8), read from the run folders' file times in the 10:25 run. The DAC range bench runs 24 samples a corner and places only the three leaves that set its operating points. The budget keeps CI within its 120 minutes on a 2-core host whose runs take up to 2.8 times as long. The extracted ldo_core holds 440 instances, 50 of them the pass device's fingers and 47 the keep-alive's. Against the 53.6 minutes of the run before the keep-alive, the calibrate run now lasts 45 us instead of 33 us (the search waits for the keep-alive and the release runs longer), the dip bench 97 us instead of 66 us, and the configuration adds twelve whole-circuit runs at 100 uA and the keep-alive's own benches. With the pass device drawn as 250 fingers of 10 um the clean-clone run used 135.6 minutes (doc/notes/layout-pass-device-wide-fingers.md).

Other targets: `make crossings` runs each block's shortest bench at the corner crossings of corners/crossings.toml (about an hour, outside CI, results in doc/corners.md), `make dac-crossings` runs the DAC range bench with 24 samples at thirteen crossings of process, supply end and temperature end (outside CI, results in doc/corners.md), `make pictures` renders the drawn cells, `make model-stats` runs the model over 32 seeds at tt and ff_hot (block runs only, outside CI, results in doc/model-stats.md), and `make datasheet-plots` draws the datasheet's curves into doc/datasheet from the curve files that the calibrate, dip, loadstep, loop, psr and noise benches leave in the last whole run (build/signoff/talon_rail).

`signoff` judges what the project builds. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in signoff/pending, and `make test` passes on it.

## Ports

| port | direction | function |
|---|---|---|
| vin | supply | 1.5 to 1.95 V |
| vss | supply | ground |
| vout | output | 1.2 V, 0 to 10 mA, 100 pF on chip |
| vref | input | 0.9 V reference |
| ibias | input | 2 uA bias current into the pin |
| clk | input | 2 MHz clock |
| en | input | enable, low resets the calibration logic |
| ready | output | high once calibration is done and vout is within 1 % of final |
| brown_out | output | high while vin is below the brown-out threshold, or while vref or ibias is absent; buffered from vin, drives up to 1 pF |
| trim4..trim0 | output | trim code found by the calibration |

en may be tied high, because brown_out also serves as the power-on reset.

## Operation

While en is low, both regulators are off: the pass gate is held at vin, ea's inputs are both at vref and the trim code is 16. When en rises the keep-alive regulator brings the output to its own level of about 1.23 V while the search waits 13 cycles for it and then runs with the main loop open. The search sets each trim bit from bit 4 down, waits three clock cycles, strobes the comparator once, and keeps the bit unless ea's output is above mid-supply. At the last decision ka_on falls and the keep-alive steps its level to about 1.17 V, under the main loop's, the loop closes three cycles later and the main loop takes the output from below. The keep-alive stops by itself 16 to 18 us after ka_on falls, the bleeder turns on 26 cycles after the close, and ready rises 36 cycles after the close, 37 us after en. doc/logic.md gives the sequence and the logic's registers.

The brown-out detector (spice/brown_out.spice) compares a tap of a res_high_po divider from vin with vref. brown_out rises when vin falls below about 1.42 V and falls when vin climbs above about 1.47 V, a hysteresis of about 50 mV, and it stays high at any supply too low for the comparator to decide. A supply dip below the trip level therefore resets the logic and drops ready, but the main loop stays closed and the keep-alive is turned on, so the output is held as far as vin allows. Once vin is back and the flag falls, the logic waits 8 cycles for the keep-alive to take the output over, opens the loop and runs a whole search. The thresholds follow vref, so they are only as good as the reference at that supply. The datasheet gives the figures, the dip and the power-up.

## Design documents

| document | contents |
|---|---|
| doc/datasheet.md | the user guide: ports, operating conditions, power-up rule, results, output error before and after trim, curves |
| doc/model-stats.md | the model over many seeds at tt and ff_hot, before and after trim |
| doc/design_review.rst | faults found in the plan, their fixes and the rows that cover them |
| doc/loop_sizing.md | sizes of the regulation loop and every sizing tried, with figures |
| doc/corners.md | the corner crossings run outside CI, and what was done where a row was missed |
| doc/logic.md | calibration logic, its testbench and its flow |
| doc/notes/ | design failures met on the way, with cause and fix |

## Repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit a block, ldo_core.spice (the analog core with the brown-out detector and the keep-alive regulator), sar_cal.spice (the logic's cosimulation device and its output inverters) and talon_ldo.spice (core and logic) |
| rtl/ | sar_cal in SystemVerilog and its cosimulation wrapper |
| tb/ | the logic's self-checking testbench and reset test |
| flow/ | the OpenROAD flow of sar_cal on sky130hd |
| benches/ | ngspice decks of every row |
| layout/ | one file a cell, ldo_core.py for the top cell, devices.py with the shared device drawing, draw.py, which builds them all, and render.py for their pictures |
| corners/ | the configuration of the corner crossings |
| signoff/ | the sign-off configuration, the locked limits and corners, and the open items |
| model/ | talon_model.py, the model of the output error against trim code, and model_bench.py, the model bench that runs it against the whole circuit |
| tests/ | pytest tests of the model's and the scripts' measurement code, with their cases in tests/cases/ |
| tests/faults/ | planted faults, each a patch that says it is a deliberate test bug: four in the logic, four in drawn cells that patch the netlist and the layout alike so LVS still matches (the mux's body tie, a divider dummy wired into the string, the brown-out detector's hysteresis switch left open and the keep-alive's Cc drawn too small), one in talon_ldo (the logic's flag input tied low), two in the layout alone (a link between Rz's segments, and drive strapped to gate in the top cell) and one in the model's replay, applied by a test |
| scripts/ | set-up, the test command, the results table, the model statistics and the datasheet's plots |
