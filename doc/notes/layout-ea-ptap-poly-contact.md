# Substrate tap next to a gate bar

The ea layout puts a p+ substrate tap strip above the trim unit diodes, whose gate bar runs along their top. With the tap 0.19 um from the bar's poly contacts, the spacing kept for n+ taps in layout-tap-poly-contact.md, Magic reported 16 errors of licon.9 with psdm.5a (poly contact to p+ diffusion below 0.235 um). The rule for a p+ tap is wider because the psdm implant must also clear the poly contact.

The tap now sits 0.235 um from the poly contacts, which is 0.265 um above the top of the bar's met1. A cell that puts a p+ tap beside a gate bar must keep that distance.
