talon-rail supply dip after calibration
.include ../spice/talon_ldo.spice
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

.param iload=1m

* supply dips from the corner's level to 1.2 V at 1 V/us, for 5 us, and returns
.param dip_start=27u
.param dip_edge={(vdd - 1.2) * 1u}
.param dip_return={dip_start + 2 * dip_edge + 5u}
vin vin_pin 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start + dip_edge} 1.2 {dip_start + dip_edge + 5u} 1.2 {dip_return} {vdd})
rsupply vin_pin vin 0.2

* reference and bias
vref vref_src 0 0.9
rref vref_src vref 1k
ibias vin ibias 2u

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 1k

* regulator
xdut vin 0 vout vref ibias clk en ready brown_out trim4 trim3 trim2 trim1 trim0 talon_ldo
cbrown_out brown_out 0 20f

* 100 pF of core decoupling and the core's current as a resistor
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2/iload}

.control
set num_threads=1
save v(vout) v(vin) v(vin_pin) v(ready) v(brown_out) v(xdut.cmp_clk)
tran 20n 66u

* dip timing from the source, as the deck sets it
let dip_start = 27e-6
let dip_return = dip_start + 2 * (v(vin_pin)[0] - 1.2) * 1e-6 + 5e-6

* Logic levels are read at 0.7 V, under half the lowest supply.
let level = 0.7
let ready_high = v(ready) gt level
let during = (time ge dip_start) * (time le dip_return)
let after = time gt dip_return

* ready must fall during the dip, and the flag must rise
let ready_fell = vecmin(ready_high + (1 - during)) lt 1
let flag_seen = vecmax((v(brown_out) gt (0.5 * v(vin))) * during)

* whole searches after the dip, counted by the comparator's strobes
let strobe = v(xdut.cmp_clk) gt level
let points = length(strobe)
let strobe_rise = strobe[1,points-1] * (1 - strobe[0,points-2])
let strobe_time = time[1,points-1]
let strobes_after = mean(strobe_rise * (strobe_time gt dip_start)) * (points - 1)

* ready again after vin's return, 1 s where it never rises
let ready_again = vecmin(time + (1 - ready_high * after))
let ready_at_end = ready_high[points - 1]
let rerun = ready_fell * (strobes_after ge 5) * ready_at_end

* output over the last 5 us, and its last exit from 8 mV around 1.2 V
meas tran vout_mean avg v(vout) from=61u to=66u
let vout_error_mv = abs(vout_mean - 1.2) * 1000
let outside = abs(v(vout) - 1.2) gt 8e-3
let exit_time = vecmax(outside * time)

* time from vin's return to ready high and the output within 8 mV
let recover_us = ((ready_again + exit_time + abs(ready_again - exit_time)) / 2 - dip_return) * 1e6

* lowest output while the search runs again
let vout_low_v = vecmin(v(vout) + 10 * (time lt dip_start))

print rerun flag_seen strobes_after vout_error_mv recover_us vout_low_v
.endc
.end
