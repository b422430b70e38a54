* talon-rail calibration switches

.subckt cal_switches vin vss cal inp fb_in vref ea_out gate

* buffer cal with minimum inverters
xinv1_p cal_n cal vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2_p cal_p cal_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n cal_p cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Every switch ties its NMOS body (isolated p-well) to the lower and its PMOS well to the
* higher of its two nets in the off state. No junction then forward-biases while vout, and
* with it fb_in, is still at 0 V. Each NMOS switch sits in a p-well pocket of its own inside deep
* n-well, ringed by n-well on vin, and each PMOS switch in an n-well of its own.

* pass fb_in to inp while cal is low
* The lvt device alone carries the leg at ss_cold, where the PMOS is off. It is drawn at
* L = 0.35 because at L = 0.15 its threshold is 90 mV higher (reverse short-channel effect)
* and the leg then reads 15 kOhm. W = 8 gives the highest tap pole, since a wider switch adds
* as much capacitance at inp as it saves resistance. One finger of 8 um, because two of 4 um
* read 4.83 kOhm at ss_cold instead of 4.35.
xfb_n fb_in cal_n inp fb_in sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfb_p fb_in cal_p inp inp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass vref to inp while cal is high
* Keep this leg small, because it only holds a DC level and its off capacitance loads inp.
xref_n vref cal_p inp inp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p vref cal_n inp vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* connect ea_out to the pass gate while cal is low
* The NMOS carries gate levels near 0.4 V and the wide PMOS those near vin - 0.4 V, where
* the NMOS is off. Both stay below 1.5 kOhm at ss_cold.
xiso_n gate cal_n ea_out ea_out sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiso_p gate cal_p ea_out gate sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pull the pass gate to vin while cal is high
* L = 0.5 keeps its leakage off the gate in regulation.
xpull gate cal_n vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends cal_switches
