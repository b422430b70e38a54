# Systematic offset of the drawn comparator

## What failed

The first drawing of the comparator matched its schematic in LVS and passed DRC, but its extracted netlist failed the comparator bench at every corner. At 1 mV of overdrive it decided the same way in both polarities (decide_p always fell and out stayed high), so rise_ns and fall_ns found no edge and decision_ns had no value. `signoff run signoff/comparator.toml` reported "4 of 4 runs gave no value".

## Cause

That drawing placed the devices in one order along each row and routed every net on channel tracks, so the two halves of the StrongARM saw different wiring. Its extraction gave these totals.

| net | p side, fF | n side, fF |
|---|---|---|
| node_p, node_n | 3.29 | 5.06 |
| decide_p, decide_n | 7.98 | 8.67 |
| inp, inn (inside the cell) | 0.88 | 2.35 |

The bench cannot tolerate any of this. In the schematic with its wire loads removed, which decides both polarities in 1.03 ns at tt, one extra capacitor changes the result as follows (run.sp of `signoff sim signoff/comparator.toml comparator --corner tt --schematic`, rerun by hand).

| added to | capacitance | resolves |
|---|---|---|
| node_p | 0.1 fF | 0 |
| decide_p | 0.3 fF | 0 |
| select_p | 1 fF | 1 |

A 0.1 fF imbalance on the nodes is already more than 1 mV at the input. The comparator's offset does not matter to the calibration, because ea's gain divides it (DR25), but the bench asks for 1 mV of resolution.

## Fix: a mirrored core

layout/comparator.py now draws the left half of the core once and places it a second time mirrored about the axis through the pair's tail column (x = 14.08 um), so every p net of the left half has its n net at the mirrored place. The NMOS row lies at the top under the p-tap and the PMOS row at the bottom over the n-tap, so the pair's gates are about 2 um below the pins on the top edge.

| from the axis outwards | NMOS row | PMOS row |
|---|---|---|
| 0 to 1.3 um | input pair as one diffusion (node_p, tail, node_n), lvt fingers of 0.5/0.35, with a dummy poly finger tied to vss at each end | reset_dp and reset_dn on one gate bar, clk_p contacted on the axis |
| 1.7 to 2.5 um | latch_np, its source joined to the pair on met1 | reset_np, its drain under the latch's source |
| 3.3 to 4.1 um | tail half of 1 um | latch_pp |
| 4.9 to 5.6 um | buf_pn | buf_pp |
| 6.4 to 7.2 um | set_na | set_pa |
| 8.0 to 8.8 um | set_nb | set_pb |

The tail is drawn as two halves of 1 um, which LVS merges into the schematic's one device. The clock buffers (clk2 as two fingers a device, 1 um in the NMOS and 2 um in the PMOS) stand at the left end and the output inverter at the right end, outside the core. clk_p's track is drawn to the same length on both sides, so the clock's wiring couples to both halves alike.

Each terminal reaches a horizontal met3 track through a vertical met2 line. Where an NMOS and a PMOS terminal share an x they are the same net, except on the axis, where tail's track lies above clk_p's so that the two stubs stay apart. node_p and set_mid need no track. decide_p and decide_n run on two tracks that swap at the axis, as do hold_n and hold_p. The net that climbs from left to right crosses on a met4 Z between two via3, and the other crosses on the same Z in met3, so the part that cannot be mirrored is 1.3 um long. inp and inn leave the pair's gate bars through mirrored met2 stubs to pins 3.5 um apart.

## Extraction

`signoff extract signoff/comparator.toml comparator` gives these totals for the mirrored drawing.

| pair | p side, fF | n side, fF | difference, fF |
|---|---|---|---|
| node_p, node_n | 1.944 | 1.944 | 0.000 |
| decide_p, decide_n | 8.088 | 8.055 | 0.032 |
| select_p, select_n | 3.706 | 3.706 | 0.000 |
| set_mid, rst_mid | 1.056 | 1.056 | 0.000 |
| inp, inn (inside the cell) | 0.821 | 0.818 | 0.003 |
| hold_p, hold_n | 7.899 | 8.468 | 0.569 |

The 0.032 fF on decide comes from the crossover. The met3 half lies beside the tail track and over clk_p's, where the met4 half lies higher, so decide_n couples 0.064 fF more to tail and 0.038 fF more to clk_p, and decide_p 0.053 fF more to vss and 0.071 fF more to the hold net of its side.

hold_n drives the output inverter, which the schematic puts on hold_n only. Its gate bars and the drain line beside them add 0.34 fF of coupling to out and about 0.5 fF to the rails, and the clock buffers at the other end add 0.21 fF of coupling to clk_p on hold_p. hold_n and hold_p follow the select buffers, which already hold the decision, and the schematic tolerates 1 fF on select_p, so this difference was left.

## Bench on the extracted layout

`signoff sim signoff/comparator.toml comparator --corner CORNER` on the extracted netlist reads the following. The last column is the smallest overdrive that still resolves, found by bisection on copies of each corner's run.sp with the bench's 1 mV replaced (six runs each, run by hand with the run's own start-up file).

| corner | resolves | decision_ns | least overdrive that resolves, mV |
|---|---|---|---|
| tt | 1 | 2.32 | 0.063 |
| ss_cold | 1 | 9.02 | 0.047 |
| ss_hot | 1 | 5.50 | 0.016 |
| ff_hot | 1 | 1.67 | 0.125 |

The drawn comparator is slower than the schematic without wire loads (1.03 ns at tt), because the wiring now loads it, and it stays far inside the 250 ns of the strobe. `signoff run signoff/comparator.toml -j 2` passes DRC in both decks, LVS and the row.
