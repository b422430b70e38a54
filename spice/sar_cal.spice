* talon-rail calibration logic for cosimulation

.subckt sar_cal vin vss clk en cmp bo cal cmp_clk ready ka_on bleed_off trim4 trim3 trim2 trim1 trim0

* logic inputs
* The thresholds are one level because a band between them reads as x in
* Icarus, and 0 to x to 1 is two rising edges, which double-clocks the logic.
asar_in [clk en cmp bo] [clk_d en_d cmp_d bo_d] sar_in
.model sar_in adc_bridge in_low=0.75 in_high=0.75

* supply sense
* Below 0.9 V the registers are taken as not holding their state, and the wrapper loads
* the state that does most harm until a reset clears it.
asar_supply [vin] [powered_d] sar_supply
.model sar_supply adc_bridge in_low=0.9 in_high=0.9

* calibration sequencer
* d_cosim maps the first node of a list to the top bit of its vector.
asar [clk_d en_d cmp_d bo_d powered_d] [cal_n_d cmp_clk_d ready_d ka_on_d bleed_off_n_d trim4_n_d trim3_d trim2_d trim1_d trim0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"]

* cal, bleed_off and trim4 arrive inverted and are inverted back in the event domain, so the
* operating point, solved before the logic first reports, is the reset state. A bridge with out_low
* above out_high would do the same but switches in femtoseconds, whatever its t_fall.
asar_cal_n cal_n_d cal_d sar_inverter
asar_bleed_off_n bleed_off_n_d bleed_off_d sar_inverter
asar_trim4_n trim4_n_d trim4_d sar_inverter
.model sar_inverter d_inverter rise_delay=1p fall_delay=1p

* logic outputs into the event-free domain at a fixed level
asar_out [cal_d cmp_clk_d ready_d ka_on_d bleed_off_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_b cmp_clk_b ready_b ka_on_b bleed_off_b trim4_b trim3_b trim2_b trim1_b trim0_b] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* output drivers on vin
* Each output passes two inverters of kit devices supplied from vin, so its level follows
* the supply through a dip or a ramp instead of the bridge's fixed level.
xcal_1p cal_i cal_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_1n cal_i cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcal_2p cal cal_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_2n cal cal_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_1p cmp_clk_i cmp_clk_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk_1n cmp_clk_i cmp_clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk_2p cmp_clk cmp_clk_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_2n cmp_clk cmp_clk_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_1p ready_i ready_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_1n ready_i ready_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xready_2p ready ready_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_2n ready ready_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka_on_1p ka_on_i ka_on_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xka_on_1n ka_on_i ka_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xka_on_2p ka_on ka_on_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xka_on_2n ka_on ka_on_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_off_1p bleed_off_i bleed_off_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed_off_1n bleed_off_i bleed_off_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbleed_off_2p bleed_off bleed_off_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleed_off_2n bleed_off bleed_off_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_1p trim4_i trim4_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_1n trim4_i trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim4_2p trim4 trim4_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_2n trim4 trim4_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_1p trim3_i trim3_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3_1n trim3_i trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim3_2p trim3 trim3_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim3_2n trim3 trim3_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_1p trim2_i trim2_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2_1n trim2_i trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim2_2p trim2 trim2_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim2_2n trim2 trim2_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_1p trim1_i trim1_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1_1n trim1_i trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim1_2p trim1 trim1_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim1_2n trim1 trim1_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_1p trim0_i trim0_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0_1n trim0_i trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrim0_2p trim0 trim0_i vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim0_2n trim0 trim0_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_cal cal vss 5f
cw_cmp_clk cmp_clk vss 5f
cw_cmp cmp vss 5f
cw_bo bo vss 5f
cw_ka_on ka_on vss 5f
cw_bleed_off bleed_off vss 5f

.ends sar_cal
