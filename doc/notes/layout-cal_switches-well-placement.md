# PMOS wells over the pockets' rising lines

## What failed

The PMOS switches were first placed at fixed offsets from the pocket ring, chosen for a mux NMOS of two fingers. When the mux NMOS became one finger (layout-cal_switches-mux-finger.md), the pockets moved 0.68 um to the left, and `signoff run signoff/cal_switches.toml` reported 5 KLayout m2.2 and 24 Magic met2.2 errors, one via.2 error in each deck, and an LVS mismatch in which cal_n and cal_p merged with inp and ea_out.

## Cause

Every device column joins its net's track on a met2 line. The pocket devices' lines rise from below the tracks and the PMOS devices' lines drop from above, so a PMOS line that stands over a pocket line touches it. The fixed offsets had put the PMOS columns over the pockets' columns.

## Fix

Each PMOS switch is now placed from the line positions of the pocket to its left, 0.5 um right of that pocket's gate line, and draw raises an error if it then reaches within 0.5 um of the next pocket's first column. The next run passed DRC and LVS.
