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
.include ../spice/keep_alive.spice

.param iload=1m
.param dip_level=1.2
.param dip_width=5u
.param edge_time=0

* supply dips from the corner's level to dip_level, for dip_width, and returns
* Each edge takes edge_time, or runs at 1 V/us where edge_time is 0.
.param dip_start=41u
.param dip_edge={edge_time > 0 ? edge_time : (vdd - dip_level) * 1u}
.param dip_return={dip_start + 2 * dip_edge + dip_width}
vin vin_pin 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start + dip_edge} {dip_level} {dip_start + dip_edge + dip_width} {dip_level} {dip_return} {vdd})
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
cbrown_out brown_out 0 1p

* 100 pF of core decoupling and the core's current as a resistor
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2/iload}

.control
set num_threads=1
save v(vout) v(vin) v(vin_pin) v(ready) v(brown_out) v(xdut.cmp_clk) v(xdut.cal)
* The search after a dip waits the hand-over count, so after the longest dip, 10 us at 1.35 V,
* ready rises near 91 us.
tran 20n 97u

* dip timing from the source, its return the last point below the corner's level
let dip_start = 41e-6
let dip_return = vecmax(time * (v(vin_pin) lt (v(vin_pin)[0] - 1e-3)))
let run_end = time[length(time) - 1]

* Logic levels are read at 0.7 V, under half the lowest supply.
let level = 0.7
let ready_high = v(ready) gt level
let during = (time ge dip_start) * (time le dip_return)
let after = time gt dip_return

* ready must fall during the dip, and the flag must rise
let ready_fell = vecmin(ready_high + (1 - during)) lt 1
let flag_seen = vecmax((v(brown_out) gt (0.5 * v(vin))) * during)

* whole searches after the dip, counted by the comparator's strobes
* The count is a mean times the number of points, so it is rounded before it is compared.
let strobe = v(xdut.cmp_clk) gt level
let points = length(strobe)
let strobe_rise = strobe[1,points-1] * (1 - strobe[0,points-2])
let strobe_time = time[1,points-1]
let strobes_after = floor(mean(strobe_rise * (strobe_time gt dip_start)) * (points - 1) + 0.5)

* ready again after vin's return, 1 s where it never rises
let ready_again = vecmin(time + (1 - ready_high * after))
let ready_at_end = ready_high[points - 1]
let rerun = ready_fell * (strobes_after ge 5) * ready_at_end

* output over the last 5 us, and its last exit from 8 mV around 1.2 V
let mean_start = run_end - 5e-6
meas tran vout_mean avg v(vout) from=$&mean_start to=$&run_end
let vout_error_mv = abs(vout_mean - 1.2) * 1000
let outside = abs(v(vout) - 1.2) gt 8e-3
let exit_time = vecmax(outside * time)

* time from vin's return to ready high and the output within 8 mV
let recover_us = ((ready_again + exit_time + abs(ready_again - exit_time)) / 2 - dip_return) * 1e6

* lowest output from the dip on, and from 2 us after vin's return, while the keep-alive holds it
let vout_low_v = vecmin(v(vout) + 10 * (time lt dip_start))
let hold_low_v = vecmin(v(vout) + 10 * (time lt (dip_return + 2e-6)))

print rerun flag_seen strobes_after vout_error_mv recover_us vout_low_v hold_low_v

* write the dip's waveform for the datasheet on a 20 ns grid, after every figure is printed
set waveform = $curplot
setplot new
let time = 20e-9 * vector(floor({$waveform}.run_end / 20e-9))
setscale time
let vin = interpolate({$waveform}.v(vin))
let vout = interpolate({$waveform}.v(vout))
let brown_out = interpolate({$waveform}.v(brown_out))
let cal = interpolate({$waveform}.v(xdut.cal))
let ready = interpolate({$waveform}.v(ready))
set wr_singlescale
set wr_vecnames
wrdata dip_wave.txt vin vout brown_out cal ready
.endc
.end
