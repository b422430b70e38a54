talon-rail power-up with en tied high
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
.param late_bias=0

* supply ramps from 0 to the corner's level in 10 us
vin vin_pin 0 pwl(0 0 10u {vdd})
rsupply vin_pin vin 0.2

* reference and bias, from t = 0 or rising from 12 to 15 us after the supply
vref vref_src 0 pwl(0 {0.9 * (1 - late_bias)} 12u {0.9 * (1 - late_bias)} 15u 0.9)
rref vref_src vref 1k
ibias vin ibias pwl(0 {2u * (1 - late_bias)} 12u {2u * (1 - late_bias)} 15u 2u)

* clock running from the start, en tied to the supply
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
ren vin en 1k

* regulator
xdut vin 0 vout vref ibias clk en ready brown_out trim4 trim3 trim2 trim1 trim0 talon_ldo
cbrown_out brown_out 0 1p

* 100 pF of core decoupling and the core's current as a resistor
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2/iload}

.control
set num_threads=1
save v(vout) v(vin) v(ready) v(brown_out) v(xdut.cmp_clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 60u

* ready is judged once vin is 0.1 V above the level where the logic holds its state
* Below 0.9 V the logic's model holds the adverse state on purpose, and ready follows vin there.
let level = 0.7
let judged = v(vin) gt 1.0
let ready_high = (v(ready) gt level) * judged
let first_ready = vecmin(time + (1 - ready_high))
let points = length(time)
let ready_seen = ready_high[points - 1]

* comparator strobes before ready first rises, rounded, because a mean times a count can land
* just under a whole number
let strobe = (v(xdut.cmp_clk) gt level) * judged
let strobe_rise = strobe[1,points-1] * (1 - strobe[0,points-2])
let strobe_time = time[1,points-1]
let strobes_before_ready = floor(mean(strobe_rise * (strobe_time lt first_ready)) * (points - 1) + 0.5)
let ready_before_cal = strobes_before_ready lt 5

* time of ready, output over the last 5 us
let ready_us = first_ready * 1e6
meas tran vout_mean avg v(vout) from=55u to=60u
let vout_error_mv = abs(vout_mean - 1.2) * 1000

* code held at the end
let trim_code = 16 * (v(trim4)[points - 1] gt level) + 8 * (v(trim3)[points - 1] gt level) + 4 * (v(trim2)[points - 1] gt level) + 2 * (v(trim1)[points - 1] gt level) + (v(trim0)[points - 1] gt level)

print ready_before_cal strobes_before_ready ready_seen ready_us vout_error_mv trim_code
.endc
.end
