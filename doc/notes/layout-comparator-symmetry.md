# Systematic offset of the drawn comparator

The drawn comparator matches its schematic in LVS and passes DRC, but its extracted netlist fails the comparator bench at every corner. At 1 mV of overdrive it decides the same way in both polarities (decide_p always falls and out stays high), so rise_ns and fall_ns find no edge and decision_ns has no value. `signoff run signoff/comparator.toml` reports "4 of 4 runs gave no value".

## Cause

The first drawing places the devices in one order along each row and routes every net on channel tracks, so the two halves of the StrongARM see different wiring. The extraction gives these totals.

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

A 0.1 fF imbalance on the nodes is already more than 1 mV at the input, so only a mirror-symmetric core can pass the bench. The comparator's offset does not matter to the calibration, because ea's gain divides it (DR25), but the bench as written asks for 1 mV of resolution.

## What the drawing needs

- Place the core as a mirror image about the pair's tail column: latch, reset, buffer and NOR-latch devices in the same order on both sides, with the right half's devices flipped. Split the tail into two halves of 1 um, one on each side (LVS merges them). Keep the clock buffers and the output stage outside the core.
- Put each mirror pair of nets (node_p and node_n, select_p and select_n) on one track, each on its own half.
- decide_p and decide_n both cross the centre, because the latch is cross-coupled. Give them two tracks that swap at the centre, so that each net lies on the lower track in one half and on the upper track in the other. The crossover is the only part of the core that cannot be mirrored, and it should be kept under about 1 um.
- Take inp and inn out through mirrored stubs on the same side of the cell. The pins must then be jogged apart to 3.5 um.
- NMOS and PMOS stubs that share an x must not overlap in y. A clean way is to route the NMOS stubs to tracks in the lower half of the channel and the PMOS stubs to tracks in the upper half, and to join the two tracks of a net with a met4 strap.

Check the result with `signoff extract signoff/comparator.toml comparator` by comparing the totals in the table above before running the bench.
