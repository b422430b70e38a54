# Raising off in the bleeder testbench

## What failed

The first bleeder_current deck raised the switch input (off, then named cal) with `alter voff dc = {vdd}` in its control block, and ngspice stopped with "no such vector vdd", so `signoff sim signoff/bleeder.toml bleeder_current` gave no value for the row.

## Cause

Curly-brace parameters are expanded in the netlist only. Inside .control, vdd is read as a vector, and no such vector exists.

## Fix

The deck reads v(vin), which is {vdd}, after the first operating point and sets off to that value with `alter voff dc = $&off_high` before the second. off_na is taken from the branch current of the output source, because a few picoamperes through the 10 Ohm sense resistor are far below ngspice's node voltage tolerance.
