* talon-rail feedback divider

.subckt divider vout fb_tap vss

* eight half-length units, two above the tap and six below, 0.75 ratio
* Drawn as B B B A A B B B between end dummies, so the two groups share one centroid.
xtop1 vout top1 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xtop2 top1 fb_tap vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow1 fb_tap low1 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow2 low1 low2 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow3 low2 low3 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow4 low3 low4 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow5 low4 low5 vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xlow6 low5 vss vss sky130_fd_pr__res_high_po w=2.85 l=107.5

* Cff (0.5 pF) across the top unit cancels the tap pole of the divider against the mux and
* ea's input capacitance, which took 18 degrees at 10 mA without it.
xcff vout fb_tap sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* end dummies
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=107.5
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=2.85 l=107.5

.ends divider
