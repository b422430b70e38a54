* talon-rail regulator with calibration logic

.subckt talon_ldo vin vss vout vref ibias clk en ready brown_out trim4 trim3 trim2 trim1 trim0

* analog core, placed first to keep the mismatch draw of the core benches
xcore vin vss vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out ka_on keep_supply bleed_off ldo_core

* keep-alive's supply through a 0 V source, which benches read as its current
vkeep vin keep_supply 0

* calibration logic, reset by the brown-out flag as by en low
xlogic vin vss clk en cmp bo cal cmp_clk ready ka_on bleed_off trim4 trim3 trim2 trim1 trim0 sar_cal

* estimated wire loads
cw_fb fb vss 5f

.ends talon_ldo
