* talon-rail brown-out detector

.subckt brown_out vin vss vref ibias bo bo_out

* divide vin by 19 units, seven above the tap and twelve below
* Equal units of 186 kOhm (3.5 MOhm, 0.51 uA at 1.8 V). The tap reaches 0.9 V at 1.425 V,
* and at 1.473 V with the bottom unit shorted. At 70 um2 a unit the ratio's mismatch is about
* 0.6 mV at vin, so the narrowest width serves.
xtop1 vin top1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop5 top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop6 top5 top6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xtop7 top6 tap vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow1 tap low1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow2 low1 low2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow3 low2 low3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow4 low3 low4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow5 low4 low5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow6 low5 low6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow7 low6 low7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow8 low7 low8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow9 low8 low9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow10 low9 low10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow11 low10 low11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xlow12 low11 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* dummies, one 100 um segment between every two units and one at each end
* Each unit is drawn as two 100 um segments joined at the top.
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy3 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy4 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy5 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy6 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy7 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy8 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy9 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy10 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy11 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy12 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy13 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy14 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy15 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy16 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy17 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy18 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy19 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xdummy20 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=100

* short the bottom unit while bo is high
* Its 1.2 kOhm at ss_cold is under 1 % of the unit.
xhyst low11 bo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mirror a tail of about 0.2 uA from the ea bias diode (w=1 l=2 at 2 uA)
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compare tap against vref, node_o falls when the tap is above vref
* W/L = 0.25 holds the pair's source near 0.2 V at ss_cold, which leaves the diode side
* 160 mV of Vds at 1.35 V. The 16 um2 gates keep the pair's offset near 1.2 mV sigma.
xin_ref node_a vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_tap node_o tap tail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load the pair with a mirror, wide so that its diode drops under 1 V at ss_cold
xload_a node_a node_a vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_o node_o node_a vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* raise good when node_o falls
* The sink (0.1 uA) runs the gain device at no less current density than the load diode, so
* at a supply too low for the diode the stage stays low and reads as a brown-out.
xgain good node_o vin vin sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink good ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull bo low only while good, vref and the bias are all present
xpull_up bo good vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_good bo good stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_ref stack1 vref stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_bias stack2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold bo high while vref or the bias is absent
* Each is fully on when its gate is at 0 V. The long channels hold them to about 25 nA at
* 1.8 V and tt, where bo is low and they feed the pull-down.
xweak_ref bo vref vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xweak_bias bo ibias vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* carry bo up with vin on a fast power-up
* With vref or the bias absent, the long pull-ups above reach bo only from about 1.15 V at
* ss_cold on a 10 us ramp, after the logic holds state at 0.9 V. The port is buffered, so bo
* carries only its wiring, one logic input and the buffer's first gate, and 0.5 pF holds it
* at 0.94 of vin on such a ramp. On a 2 mV/us ramp the pull-ups alone hold bo.
xcouple vin bo sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* buffer bo to the port from vin, for 1 pF outside
* bo's own edge takes about 110 ns at ss_cold. The first stage squares it, and the second
* drives 1 pF in under 20 ns.
xbuffer_p1 bo_n bo vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_n1 bo_n bo vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuffer_p2 bo_out bo_n vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbuffer_n2 bo_out bo_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends brown_out
