# Attempts at the no-load gate margin

Each file here records one sizing that was tried against gate_high_margin (ff_hot, no load) and, with it, regulates_load_range, which fails at the same operating point. The own rows name these files in their out_of_reach entries in signoff/talon_rail.toml. The runs behind them are tabled in doc/loop_sizing.md, and the analysis of why the margin is out of reach in this architecture is in doc/notes/loop2-gate-high-margin.md.
