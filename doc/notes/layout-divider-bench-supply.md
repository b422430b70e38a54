# Supply of the divider ratio bench

## What failed

The first `signoff run signoff/divider.toml` failed its spec check before any simulation with "the deck of bench divider_ratio never uses {vdd}, which this row or its corners set".

## Cause

The divider has no supply. The bench drives vout at a fixed 1.2 V through 10 Ohm, because vout is held there by the loop whatever the supply is, so the corner's vdd has nothing to act on.

## Fix

The row divider_ratio_error now says so in its reason, which is what signoff asks for where a circuit has no such supply. The deck is unchanged. The corners still set process, temperature and the resistors, and the error reads under 2e-11 % at all four on the extracted layout.
