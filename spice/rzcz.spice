* talon-rail gate compensation

.subckt rzcz gate vin

* Rz near 12.7 kOhm, so ea's current moves the gate through Rz faster than Cz can charge
* A longer Rz speeds the load step and lowers the Rz pole against the crossover at 1 mA.
xrz gate zc vin sky130_fd_pr__res_high_po w=1.41 l=55

* Cz 26 pF in four units, eleven times the no-load gate capacitance at ff_hot with the
* drawn pass device's gate wiring, so the row keeps its margin after extraction
xcz1 zc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=66
xcz2 zc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=66
xcz3 zc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=66
xcz4 zc vin sky130_fd_pr__cap_mim_m3_1 w=50 l=66

.ends rzcz
