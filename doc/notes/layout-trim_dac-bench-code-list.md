# Step bench read 17 codes instead of 32

## What failed

The first trim_dac_steps deck gathered the 32 differential currents in a list and turned it into a vector with `compose difference values $currents`. The vector held 17 values, and min_step_lsb came out as 0 at tt on the schematic.

## Cause

The currents of the lower 16 codes are negative. compose reads its values as one expression, so a value such as `-1.01333E-06` that follows another value is taken as a subtraction, and the 16 negative values collapse into one.

## Fix

The deck no longer builds a list. After each operating point it keeps the previous current, the first current and the smallest step so far in shell variables, and wraps each of them in parentheses where an expression uses it. The deck also prints the number of codes it stepped (codes = 32).
