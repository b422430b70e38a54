# Via enclosure on the divider's met2 lines

## What failed

The first divider layout placed its via1 cuts with cut_grid over the whole overlap of a 0.8 um met2 line and a met1 stub. `signoff run signoff/divider.toml` then reported via.4a and m2.4 in the kit's KLayout deck (met1 and met2 enclosure of via at least 0.055 um) and met2.5 and via.5a in Magic, 25 to 74 places each.

## Cause

cut_grid centres its cuts in the box it is given, so the outer cuts touch the edges of that box. Given the metal's own outline, it leaves no enclosure at all.

## Fix

The cuts are now placed in the overlap shrunk by 0.1 um on each side (0.2 um along the stubs), which leaves at least 0.085 um of both metals around every cut. The next run passed both decks.
