* talon-rail regulator with calibration logic

.subckt talon_ldo vin vss vout vref ibias clk en ready trim4 trim3 trim2 trim1 trim0

* analog core, placed first to keep the mismatch draw of the core benches
xcore vin vss vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 ldo_core

* logic inputs
* The thresholds are one level because a band between them reads as x in
* Icarus, and 0 to x to 1 is two rising edges, which double-clocks the logic.
asar_in [clk en cmp] [clk_d en_d cmp_d] sar_in
.model sar_in adc_bridge in_low=0.75 in_high=0.75

* calibration sequencer
* d_cosim maps the first node of a list to the top bit of its vector.
asar [clk_d en_d cmp_d] [cal_n_d cmp_clk_d ready_d trim4_n_d trim3_d trim2_d trim1_d trim0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_cal.vvp"]

* logic outputs, swinging to the supply
* cal and trim4 arrive inverted and are inverted back in the event domain, so the operating
* point, solved before the logic first reports, is the reset state. A bridge with out_low
* above out_high would do the same but switches in femtoseconds, whatever its t_fall.
asar_cal_n cal_n_d cal_d sar_inverter
asar_trim4_n trim4_n_d trim4_d sar_inverter
.model sar_inverter d_inverter rise_delay=1p fall_delay=1p
asar_out [cal_d cmp_clk_d ready_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal cmp_clk ready trim4 trim3 trim2 trim1 trim0] sar_out
.model sar_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* estimated wire loads
cw_cal cal vss 5f
cw_cmp_clk cmp_clk vss 5f
cw_cmp cmp vss 5f
cw_fb fb vss 5f

.ends talon_ldo
