talon-rail line step with the brown-out detector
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

* supply steps from 1.5 to 1.95 V and back with 1 us edges
vsupply vin 0 pwl(0 1.5 10u 1.5 11u 1.95 30u 1.95 31u 1.5)

* bias and reference
ibias_in vin ibias dc 2u
vref_in vref_src 0 0.9
rvref vref_src vref 1k

* cal low, clock idle, trim code 16, the high bit from vin as the logic drives it
vlow low 0 0
rcal low cal 1k
rclk low cmp_clk 1k
rtrim4 vin trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

* loop closed, fb_tap on fb_in
xcore vin 0 vout vref ibias fb_tap fb_tap gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core
cbo bo 0 20f

* 100 pF on-chip load and 1 mA
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 1m

.control
set num_threads=1
save v(vout) v(vin) v(bo)
tran 20n 50u

* largest deviation from the output before the first step
meas tran vout_before find v(vout) at=9.99u
let points = length(time)
let deviation_mv = vecmax(abs(v(vout) - vout_before) * (time gt 10u)) * 1000

* the flag must stay low over the whole run
let flag_seen = vecmax(v(bo) gt (0.5 * v(vin)))
let bo_highest_v = vecmax(v(bo))

print deviation_mv flag_seen bo_highest_v
.endc
.end
