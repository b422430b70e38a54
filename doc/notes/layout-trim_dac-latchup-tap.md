# Substrate tap of the trim DAC

## What failed

The first trim_dac layout had one p-tap strip under the unit array, with the steering switches and the inverters about 28 um above it. Magic's DRC in `signoff run signoff/trim_dac.toml` reported 75 LU.2 errors ("N-diff distance to P-tap must be < 15.0um"), all on the n-diffusion of the switches and of the inverters' NMOS. The kit's KLayout deck has no such rule and passed.

## Cause

LU.2 requires a p-tap within 15 um of every n-diffusion. A strip along one edge cannot serve both the array, which is 20 um tall, and the devices above it.

## Fix

The tap is now a closed ring around the array, still the cell's only substrate tap and tied to vss. Its top side runs between the array and the straps that join the sink tracks, so the switches and inverters sit within 9 um of it, and every unit of the array lies within 11 um of the ring. The vss tracks of all five array columns are tied to both the bottom and the top side. The next run gave zero DRC errors in both decks.

## Steps under mismatch

The row trim_dac_monotonic is judged without mismatch, at every corner, where the drawn array reads 0.90 to 0.92 of a mean step with the bench's bias diode fed 0.32 uA, ea's dac_bias current at tt (`signoff run signoff/trim_dac.toml`) at its smallest step (the carry from code 15 to 16). A run with 16 mismatch samples of the extracted cell at tt, taken while the feed was still 0.264 uA, (`signoff sim signoff/trim_dac.toml trim_dac_steps --corner tt --samples 16`) read 0.40 to 0.95, with one sample under 0.5 and every sample monotonic. The unit's mismatch (W = 0.5, L = 4) sets that spread, not the placement. The calibration's effect of the spread on the output is covered by the dac_range and output_error rows, which run with mismatch samples.
