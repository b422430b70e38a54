# Operating point of the ea gain bench

The ea_gain bench holds ea's output at vdd - 0.8 V with a servo on inp. The first servo was an integrator, a transconductance from the output error into a 1 F capacitor. At DC the capacitor is open, so the servo node had no conductance of its own and the matrix was singular there. ngspice's gmin and source stepping failed, the operating point fell back to a transient one, and out settled near 0 V at tt and ss_hot. The bench printed -75.6 dB at tt without any error.

The servo is now a voltage-controlled source of gain 100 around 0.9 V, fed to inp through 1 GH so that it acts at DC only. The AC stimulus reaches inp through 1 F. At 10 Hz the servo's loop gain is below 1e-7. The bench prints gain_db only when out is within 10 mV of its target, so a failed operating point leaves the row without a figure and fails it.
