# Cases for the model's tests

calibrate.log holds lines in the form that benches/calibrate.sp prints, typed in with the figures of its tt sample 1 run. calibrate_garbled.log has a malformed number, and calibrate_short.log stops at an ngspice error before the model's figures. noise.dat is a flat 200 nV/sqrt(Hz) density in the two-column form that ngspice's wrdata writes, noise_garbled.dat has a nan in its third row, and noise_narrow.dat starts at 100 Hz, inside the 10 Hz to 100 kHz band.
