# Model statistics over many seeds

Written by scripts/model_stats.py from the runs in build/model_stats, made by `make model-stats`. Every figure comes from the model on block runs of the extracted core (ea, trim_dac, pass_device and rzcz from layout, the rest schematic), at 1 mA, without the whole circuit's calibration.

| corner | seeds | failed runs | before trim, mean / sigma / worst (mV) | after trim, mean / sigma / worst (mV) | decisions in band | codes at an end |
|---|---|---|---|---|---|---|
| ff_hot | 32 | 0 | +3.51 / 5.43 / +18.64 | +2.74 / 0.61 / +4.21 | 0 | 1 |
| tt | 32 | 0 | +1.69 / 5.52 / +17.80 | +0.81 / 0.49 / +1.96 | 0 | 1 |

## Codes at an end of the trim range

- ff_hot sample 20: code 31, +18.64 mV before trim and +2.26 mV after
- tt sample 20: code 31, +17.80 mV before trim and +1.96 mV after
