talon-rail load step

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

* supply, bias and reference
vsupply vin 0 {vdd}
ibias_in vin ibias dc 2u
vref_in vref_src 0 0.9
rvref vref_src vref 1k

* cal low, clock idle, trim code 16
vlow low 0 0
vhigh high 0 {vdd}
rcal low cal 1k
rclk low cmp_clk 1k
rtrim4 high trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

* loop closed, fb_tap on fb_in
xcore vin 0 vout vref ibias fb_tap fb_tap gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc

* load steps 0.1 to 10 mA and back, 1 us edges
iload_step vout 0 pwl(0 0.1m 10u 0.1m 11u 10m 30u 10m 31u 0.1m)

.control
set num_threads=1
save vout @iload_step[current]
tran 5n 50u

* output just before each step
meas tran before_rise find v(vout) at=9.99u
meas tran before_fall find v(vout) at=29.99u
meas tran low_rise min v(vout) from=10u to=30u
meas tran high_rise max v(vout) from=10u to=30u
meas tran low_fall min v(vout) from=30u to=50u
meas tran high_fall max v(vout) from=30u to=50u

* worse of both steps
let under_rise = 1000*(before_rise - low_rise)
let under_fall = 1000*(before_fall - low_fall)
let over_rise = 1000*(high_rise - before_rise)
let over_fall = 1000*(high_fall - before_fall)
let undershoot_mv = (under_rise gt under_fall)*under_rise + (under_rise le under_fall)*under_fall
let overshoot_mv = (over_rise gt over_fall)*over_rise + (over_rise le over_fall)*over_fall
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "vout_light_v = $&before_rise"
echo "vout_heavy_v = $&before_fall"

* write the load step waveform on a 20 ns grid
set waveform = $curplot
setplot new
let time = 20e-9 * vector(2501)
setscale time
let vout = interpolate({$waveform}.v(vout))
let load_current = interpolate({$waveform}.@iload_step[current])
set wr_singlescale
set wr_vecnames
wrdata loadstep_wave.txt vout load_current
.endc

.end
