# Planted fault on the mux's body

Once cal_switches is drawn, the mux_on_resistance bench simulates its extraction, so a fault in spice/cal_switches.spice alone changes nothing that is simulated. tests/faults/mux_body_to_vss.patch therefore moves xfb_n's body to vss in the schematic and straps the mux pocket's p-tap down to the vss rail in layout/cal_switches.py. LVS still matches, and the extracted layout reads 662, 27813, 6096 and 435 Ohm at tt, ss_cold, ss_hot and ff_hot, so the row misses at ss_cold and ss_hot. signoff/cal_switches.toml lists the fault with its own GDS build.

## What failed

The first version of the patch drew the strap 0.23 um wide, ending on the vss rail beside the vss pin's via. KLayout reported one m1.2 and Magic five met1.2 errors at (7.6, 0.8), the notch between the strap and the via's met1. The strap now runs 0.515 um wide and overlaps that met1, and the patched cell passes DRC.
