# Well tap next to a gate bar

The first pass device layout put the ntap strips 0.155 um from the poly contacts of the gate bars beside them. Magic reported 750 licon.14 errors (poly contact to diffusion below 0.19 um), because Magic counts tap as diffusion for that rule. The kit's KLayout deck has no such rule. The tap strips now sit 0.035 um further out, so they keep 0.19 um from the poly contacts. mos_row only keeps that distance from the device's own diffusion, so any cell that puts a tap beside a gate bar must keep it too.
