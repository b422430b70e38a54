talon-rail trim held across temperature

.include ../spice/ldo_core.spice
.include ../spice/ea.spice
.include ../spice/trim_dac.spice
.include ../spice/pass_device.spice
.include ../spice/rzcz.spice
.include ../spice/divider.spice
.include ../spice/bleeder.spice
.include ../spice/comparator.spice
.include ../spice/mid_ref.spice
.include ../spice/cal_switches.spice
.include ../spice/brown_out.spice
.include ../spice/keep_alive.spice

.param iload=1m
.param hold_temp=85

* supply, bias and reference
vsupply vin 0 {vdd}
ibias_in vin ibias dc 2u
vref_in vref_src 0 0.9
rvref vref_src vref 1k

* calibration controls, each through 1 kOhm
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
vclk clk_src 0 0
rclk clk_src cmp_clk 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k

* temperature at which the code is held, as a node the control script can read
vhold hold 0 {hold_temp}

xcore vin 0 vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and 1.2 V / iload
.include $ROOT/benches/load_100p.inc
* The load is a resistor, as in the calibrate bench, because a current source would pull vout below ground while the pass gate is held off.
rload vout 0 {1.2/iload}

.control
save v(vout) v(xcore.ea_out) v(xcore.mid) v(vin) v(hold)

* find the code at the corner's temperature, bit 4 down to bit 0
* Each op makes a new plot, so the search keeps its state in shell variables.
op
let level = v(vin)
set level = "$&level"
foreach bit 4 3 2 1 0
  alter vtrim$bit dc = $level
  op
  set kept$bit = 1
  if v(xcore.ea_out) > v(xcore.mid)
    alter vtrim$bit dc = 0
    set kept$bit = 0
  end
end

* close the loop at the corner's temperature
alter vcal dc = 0
op
let error = abs(v(vout) - 1.2) * 1000
set cal_error = "$&error"

* hold the code at the other end of the temperature range
let held = v(hold)
option temp = $&held
op
let drift_error_mv = abs(v(vout) - 1.2) * 1000

let cal_error_mv = $cal_error
let trim_code = 16 * $kept4 + 8 * $kept3 + 4 * $kept2 + 2 * $kept1 + $kept0
print trim_code cal_error_mv drift_error_mv
.endc
.end
