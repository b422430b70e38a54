# Curve files for the datasheet plot tests

loop_gain.txt holds the first four rows that benches/loop.sp wrote at tt and 1 mA (`signoff sim signoff/talon_rail.toml loop --corner tt`). truncated_loop_gain.txt is the same file cut off in its third row, as an interrupted write leaves it.
