# Spacing of the Rz segments

Rz was first drawn as three straight segments 1.0 um apart, joined on met1. The kit's KLayout deck then reported two rpm.2 errors (rpm spacing at least 0.84 um), because each segment carries its own rpm box 0.2 um beyond its poly, which left 0.6 um between neighbouring boxes. The segments are now 1.3 um apart (rz_gap in draw_rzcz), which leaves 0.9 um, and `signoff run signoff/rzcz.toml` passes DRC and LVS.
