* talon-rail error amplifier

.subckt ea vin vss inp inn out ibias fold_a fold_b dac_bias vout

* bias input, one unit of 2 uA
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* split tail, 12.5 uA a side
xtail_a tail_a ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.51 as=1.51 pd=10.98 ps=10.98
xtail_b tail_b ibias vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.51 as=1.51 pd=10.98 ps=10.98

* Rdeg (about 7.4 kOhm) joins the two tail halves and carries no DC current, so it sets gm_ea
* without costing tail headroom. A lower Rdeg speeds the load step and costs phase margin at
* 1 and 10 mA at ss_cold, which Cf gives back.
xrdeg tail_a tail_b vss sky130_fd_pr__res_high_po w=0.35 l=8

* input pair, wide for weak inversion and a high source node at ss_cold
xin_a fold_a inp tail_a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_b fold_b inn tail_b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Cf (0.5 pF) couples a fast output error into fold_b, the side that raises the gate, and draws
* no quiescent current. It is a second feedback path, so the loop is broken at the gate (DR14).
* At 1 pF it lowers the phase margin at 10 mA below 45 degrees at ss_cold.
xcf fold_b vout sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* folding sources, about 22 uA each
xsrc_a fold_a vbp vin vin sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsrc_b fold_b vbp vin vin sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* PMOS cascodes
xcas_a mirror vcp fold_a vin sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xcas_b out vcp fold_b vin sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* cascoded NMOS mirror load, diode side at mirror
xncas_a mirror vcn load_a vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncas_b out vcn load_b vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_a load_a mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_b load_b mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folding source bias, 2 uA at the sources' current density
xsink_bp vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_bp vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=5.71 l=1 ad=1.66 as=1.66 pd=12 ps=12

* The 150 mV drop of Rcp (2 uA) sets the folding sources' Vds, because the replica matches the cascodes' density.
xrcp vin cp_top vss sky130_fd_pr__res_high_po w=0.35 l=74
xdiode_cp vcp vcp cp_top vin sky130_fd_pr__pfet_01v8 w=5.71 l=0.5 ad=1.66 as=1.66 pd=12 ps=12
xsink_cp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode bias, Rcn sets the load devices' Vds near 150 mV
xfeed_cn vcn vbp vin vin sky130_fd_pr__pfet_01v8 w=5.71 l=1 ad=1.66 as=1.66 pd=12 ps=12
xdiode_cn vcn vcn cn_bottom vss sky130_fd_pr__nfet_01v8 w=1.03 l=0.5 ad=0.3 as=0.3 pd=2.64 ps=2.64
xrcn cn_bottom vss vss sky130_fd_pr__res_high_po w=0.35 l=74

* trim unit bias, 8 units in the diode carry 8 Iu
* Two feed fingers of 1/2 um set the LSB (2 Iu / gm_ea) near 1.5 mV at ea's input, so the
* untrimmed offset's mean and four sigma (sigma up to 4.8 mV) fit within the 15 LSB of room on
* the tighter side at every corner. Narrow fingers, because a 1 um pfet's current falls with
* temperature as gm_ea does, so the LSB moves by 4 % at most from -20 to 85 C; one 5 um
* finger's current rose with temperature and moved it by a quarter.
xfeed_dac_a dac_bias vbp vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfeed_dac_b dac_bias vbp vin vin sky130_fd_pr__pfet_01v8 w=1.0 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_u1 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u2 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u3 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u4 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u5 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u6 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u7 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdac_u8 dac_bias dac_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ea
