* talon-rail analog core

.subckt ldo_core vin vss vout vref ibias fb_tap fb_in drive gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo

* error amplifier and offset trim
xea vin vss inp vref ea_out ibias fold_a fold_b dac_bias vout ea
xdac vin vss dac_bias fold_a fold_b trim4 trim3 trim2 trim1 trim0 trim_dac

* pass stage and self-compensation
xpass vin gate vout pass_device
xrzcz gate vin rzcz

* feedback and least load
xdivider vout fb_tap vss divider
xbleeder vout vss ibias bleeder

* calibration path
xswitches vin vss cal inp fb_in vref ea_out drive cal_switches
xmid vin vss cal mid mid_ref
xcomparator vin vss ea_out mid cmp_clk cmp comparator

* supply supervision
xbrown_out vin vss vref ibias bo brown_out

* estimated wire loads between blocks
cw_inp inp vss 5f
cw_ea_out ea_out vss 10f
cw_gate gate vss 40f
cw_fold_a fold_a vss 5f
cw_fold_b fold_b vss 5f
cw_mid mid vss 5f
cw_fb_tap fb_tap vss 5f
cw_vout vout vss 50f
cw_bo bo vss 5f

.ends ldo_core
