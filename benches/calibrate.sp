talon-rail power-up calibration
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

* supply, reference and bias
vin vin_pin 0 {vdd}
rsupply vin_pin vin 0.2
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

* load: 100 pF of core decoupling, and the core's current as a resistor
* At iload = 0 the resistor is 1.2e15 Ohm (1 fA), so the load is left out without a division by zero.
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2/max(iload, 1e-15)}

.control
set num_threads=1
save v(vout) v(ready) v(xdut.cal) v(xdut.ka_on) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) vin#branch v.xdut.vkeep#branch
* ready rises at 38 us with the output settled, so the run stops at 45 us
tran 20n 45u

* output and supply current over the last 5 us
meas tran vout_mean avg v(vout) from=40u to=45u
meas tran supply_mean avg vin#branch from=40u to=45u
let vout_offset_mv = (vout_mean - 1.2) * 1000
let vout_error_mv = abs(vout_offset_mv)
let iq_ua = -supply_mean * 1e6

* time of ready, 1 s where it never rises
* Logic levels are read at 0.7 V, under half the lowest supply.
let level = 0.7
let ready_high = v(ready) gt level
let ready_time = vecmin(time + (1 - ready_high))

* last exit from the 1 % band around the final mean
let outside = abs(v(vout) - vout_mean) gt (0.01 * vout_mean)
let exit_time = vecmax(outside * time)
let settle_us = ((ready_time + exit_time + abs(ready_time - exit_time)) / 2 - 1e-6) * 1e6

* keep-alive's current from the rise of ready to the end
meas tran keep_alive_mean avg v.xdut.vkeep#branch from=$&ready_time to=45u
let keep_alive_ua = keep_alive_mean * 1e6

* output at ready against the final mean
meas tran vout_ready find v(vout) when v(ready)=0.7 rise=1
let vout_at_ready_mv = abs(vout_ready - vout_mean) * 1000

* peak supply current after cal falls and the loop closes (DR15)
* The window starts at the last sample with cal high, found from the vectors so that no failed
* measurement can leave an old value.
let cal_high = v(xdut.cal) gt level
let cal_end = vecmax(cal_high * time)
let after_cal = time gt cal_end
let inrush_ma = vecmax(-vin#branch * after_cal) * 1000

* code held after calibration
let trim_code = 16 * (v(trim4)[length(time) - 1] gt level) + 8 * (v(trim3)[length(time) - 1] gt level) + 4 * (v(trim2)[length(time) - 1] gt level) + 2 * (v(trim1)[length(time) - 1] gt level) + (v(trim0)[length(time) - 1] gt level)

* output from 8 us after en, while the keep-alive holds it through the search, until the end
let holding = time ge 9e-6
let hold_low_v = vecmin(v(vout) + 10 * (1 - holding))
let hold_high_v = vecmax(v(vout) * holding)

* ka_on must have fallen before ready rose
let ka_high = v(xdut.ka_on) gt level
let ka_end = vecmax(ka_high * time)
let ka_before_ready = ka_end lt ready_time

print vout_error_mv vout_offset_mv settle_us iq_ua keep_alive_ua trim_code vout_at_ready_mv inrush_ma hold_low_v hold_high_v ka_before_ready

* write the start-up waveform for the datasheet
* The run's own time steps would make a file of megabytes, so the curves are interpolated onto
* a 20 ns grid in a plot of their own, after every figure is printed. The supply spike at the fall
* of cal, which inrush_ma reads and which lasts well under 1 ns, is therefore not in the file.
set waveform = $curplot
setplot new
let time = 20e-9 * vector(2251)
setscale time
let vout = interpolate({$waveform}.v(vout))
let ready = interpolate({$waveform}.v(ready))
let cal = interpolate({$waveform}.v(xdut.cal))
let supply_current = -interpolate({$waveform}.vin#branch)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt vout ready cal supply_current
.endc
.end
