# Model statistics over many seeds

Written by scripts/model_stats.py from the runs in build/model_stats, made by `make model-stats`. Every figure comes from the model on block runs of the drawn top cell ldo_core, simulated from its extraction, at 1 mA, without the whole circuit's calibration.

| corner | seeds | failed runs | before trim, mean / sigma / worst (mV) | after trim, mean / sigma / worst (mV) | decisions in band | codes at an end |
|---|---|---|---|---|---|---|
| ff_hot | 32 | 0 | +2.14 / 5.55 / +15.14 | +3.15 / 0.75 / +4.31 | 0 | 0 |
| tt | 32 | 0 | +0.50 / 5.78 / +12.91 | +1.12 / 0.75 / +2.58 | 0 | 0 |
