talon-rail trim found at the lowest release level, held over the supply range
.include ../spice/sar_cal.spice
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

* supply held at 1.45 V, the lowest level at which the brown-out flag may release, then stepped
* to 1.5 and 1.95 V with 1 us edges after ready
vin vin_pin 0 pwl(0 1.45 40u 1.45 41u 1.5 47u 1.5 48u 1.95)
rsupply vin_pin vin 0.2

* reference and bias
vref vref_src 0 0.9
rref vref_src vref 1k
ibias vin ibias 2u

* clock and enable
vclk clk_src 0 pulse(0 1.45 0 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.01u 1.45)
ren en_src en 1k

* core and logic as in talon_ldo
* The logic's flag input is held low, as for a part whose flag releases at exactly 1.45 V, so
* the search runs there whatever this seed's detector does. The detector is still in ldo_core.
xcore vin 0 vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out ka_on vin bleed_off ldo_core
xlogic vin 0 clk en cmp released cal cmp_clk ready ka_on bleed_off trim4 trim3 trim2 trim1 trim0 sar_cal
rreleased released 0 1k
cbo bo 0 20f
cbrown_out brown_out 0 1p
cw_fb fb 0 5f

* 100 pF of core decoupling and the core's current as a resistor
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2/iload}

.control
set num_threads=1
save v(vout) v(ready) v(vin)
tran 20n 54u

* output at the release level, then at 1.5 and 1.95 V
meas tran vout_release avg v(vout) from=39u to=40u
meas tran vout_low avg v(vout) from=45u to=47u
meas tran vout_high avg v(vout) from=52u to=54u
let release_error_mv = abs(vout_release - 1.2) * 1000
let low_error_mv = abs(vout_low - 1.2) * 1000
let high_error_mv = abs(vout_high - 1.2) * 1000
let vout_error_mv = (low_error_mv + high_error_mv + abs(low_error_mv - high_error_mv)) / 2

* ready must have risen at the release level
let level = 0.7
let points = length(time)
let ready_high = v(ready) gt level
let ready_seen = ready_high[points - 1]

print vout_error_mv release_error_mv low_error_mv high_error_mv ready_seen
.endc
.end
