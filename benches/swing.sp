talon-rail gate swing margins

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

xcore vin 0 vout vref ibias fb_tap fb_in gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 10m

* rclose closes the loop, rforce drives fb_in from vforce once it is opened
rclose fb_tap fb_in 1m
rforce fb_force fb_in 1e12
vforce fb_force 0 0.9

.control
save vin vout gate xcore.ea_out xcore.inp

* record the gate at 10 mA, loop closed
alter iload_dc dc = 10m
op
let gate_10ma = v(gate)
set gate_10ma = "$&gate_10ma"

* record the gate at no load, loop closed
alter iload_dc dc = 0
op
let gate_0 = v(gate)
set gate_0 = "$&gate_0"

* open the loop and find the input that puts ea's output at mid-supply
* The swing is read where the gain falls to half its mid-swing value, because ea's DC floor
* reaches near ground while the gate draws no current. The sweep is centred on vref, since at
* no load (ff_hot) ea may sit at its top rail, far from balance.
alter rclose = 1e12
alter rforce = 1k
dc vforce 0.892 0.908 50u
let out_mid = v(vin)[0]/2
set out_mid = "$&out_mid"
meas dc in_mid find v(xcore.inp) when v(xcore.ea_out)=$out_mid cross=1
let gain_coarse = abs(deriv(v(xcore.ea_out))/deriv(v(xcore.inp)))
meas dc coarse_mid find gain_coarse when v(xcore.ea_out)=$out_mid cross=1

* size the fine sweep from the coarse gain, which reads low, so the window spans the supply
let half_window = 1.5*v(vin)[0]/coarse_mid
let fine_start = in_mid - half_window
let fine_stop = in_mid + half_window
let fine_step = half_window/200
set fine_start = "$&fine_start"
set fine_stop = "$&fine_stop"
set fine_step = "$&fine_step"

* sweep finely across the whole swing and take the gain from the slope
dc vforce $fine_start $fine_stop $fine_step
let gain = abs(deriv(v(xcore.ea_out))/deriv(v(xcore.inp)))
meas dc gain_mid find gain when v(xcore.ea_out)=$out_mid cross=1
let gain_half = gain_mid/2
set gain_half = "$&gain_half"
meas dc out_low find v(xcore.ea_out) when gain=$gain_half rise=1
meas dc out_high find v(xcore.ea_out) when gain=$gain_half fall=last
let gain_first = gain[0]
let gain_last = gain[length(gain) - 1]

* margins against the gate at 10 mA and at no load
let gate_low_margin_mv = 1000*($gate_10ma - out_low)
let gate_high_margin_mv = 1000*(out_high - $gate_0)
echo "gate_10ma_v = $gate_10ma"
echo "gate_no_load_v = $gate_0"
echo "ea_gain_mid = $&gain_mid"
echo "ea_gain_first = $&gain_first"
echo "ea_gain_last = $&gain_last"
echo "ea_low_v = $&out_low"
echo "ea_high_v = $&out_high"
echo "gate_low_margin_mv = $&gate_low_margin_mv"
echo "gate_high_margin_mv = $&gate_high_margin_mv"
.endc

.end
