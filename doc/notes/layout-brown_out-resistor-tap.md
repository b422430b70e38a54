# Substrate tap beside the brown-out divider

## What failed

The first brown_out layout joined its two substrate tap strips with a tap column 0.6 um left of the divider's first dummy segment. `signoff run signoff/brown_out.toml` reported 620 poly.9 errors in Magic ("Poly resistor spacing to diffusion < 0.48um") and one psdm.1 in KLayout (psdm spacing at least 0.38 um).

## Cause

The column's tap diffusion was 0.31 um from the resistor poly, and its psdm 0.075 um from the psdm that res_high_po draws 0.11 um around its poly. Magic counts tap as diffusion for poly.9. The strips themselves keep 1.5 um from the heads and passed.

## Fix

The tap column and the strips now start at x = -1.2 um, 0.85 um clear of the poly, so the two psdm shapes are 0.68 um apart. A met1 box joins the column's met1 to each strip's met1, because the first version left a 0.1 um notch there (m1.2 in KLayout, met1.2 in Magic).
