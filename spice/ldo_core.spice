* talon-rail analog core

* drive (the isolation switch's output) and gate (the pass gate) are joined only in talon_ldo,
* so the loop bench can break the loop where every path crosses.

.subckt ldo_core vin vss vout vref ibias fb_tap fb_in drive gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out ka_on vin_keep bleed_off

* error amplifier and offset trim
xea vin vss inp vref ea_out ibias fold_a fold_b dac_bias vout ea
xdac vin vss dac_bias fold_a fold_b trim4 trim3 trim2 trim1 trim0 trim_dac

* pass stage and self-compensation
xpass vin gate vout pass_device
xrzcz gate vin rzcz

* feedback, and a least load once the main loop holds the output alone
xdivider vout fb_tap vss divider
xbleeder vout vss ibias bleed_off bleeder

* calibration path
xswitches vin vss cal inp fb_in vref ea_out drive cal_switches
xmid vin vss cal mid mid_ref
xcomparator vin vss ea_out mid cmp_clk cmp comparator

* supply supervision, bo to the logic and brown_out buffered to the port
xbrown_out vin vss vref ibias bo brown_out brown_out

* keep-alive regulator, on a supply pin of its own so that its current can be read
xkeep vin_keep vss vout vref ibias fb_tap ka_on keep_alive

.ends ldo_core
