* talon-rail mid-supply reference

.subckt mid_ref vin vss cal mid

* buffer cal with minimum inverters
xinv1_p cal_n cal vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1_n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2_p cal_p cal_n vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_n cal_p cal_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch both ends, so the divider draws no current while cal is low
* Their resistance is a few kOhm at ss_cold, about 1 % of a leg, and only moves mid by
* a few mV, which ea's gain divides.
xtop top cal_n vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbottom bottom cal_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divide vin by two, legs of about 190 kOhm (4.5 uA at 1.8 V)
* Each leg is drawn as four 50 um segments interleaved with the other leg, which LVS merges.
xupper top mid vss sky130_fd_pr__res_high_po w=0.35 l=200
xlower mid bottom vss sky130_fd_pr__res_high_po w=0.35 l=200

* hold mid against the comparator's kickback
* With the legs in parallel (95 kOhm) it settles to 1 mV within 150 ns of cal rising.
xhold mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends mid_ref
