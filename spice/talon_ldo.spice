* talon-rail regulator with calibration logic

.subckt talon_ldo vin vss vout vref ibias clk en ready brown_out trim4 trim3 trim2 trim1 trim0

* analog core, placed first to keep the mismatch draw of the core benches
xcore vin vss vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 brown_out ldo_core

* calibration logic, reset by the brown-out flag as by en low
xlogic vin vss clk en cmp brown_out cal cmp_clk ready trim4 trim3 trim2 trim1 trim0 sar_cal

* estimated wire loads
cw_fb fb vss 5f

.ends talon_ldo
