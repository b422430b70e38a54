talon-rail keep-alive off state, take-over, released level and stop

.include ../spice/keep_alive.spice
.include ../spice/divider.spice

* bias diode fed from its own supply, and the reference through 1 kOhm
vbias_supply bias_supply 0 1.8
ifeed bias_supply ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_in vref_source 0 0.9
rref vref_source vref 1k
vlow low 0 0
vhigh high 0 {vdd}
vhold hold 0 1.2
vtap held_tap 0 0.9

* ka_on low, output held at 1.2 V and its tap at 0.9 V
vsupply_off vin_off 0 {vdd}
xoff vin_off 0 hold vref ibias held_tap low keep_alive

* ka_on high with vref absent
vsupply_ref vin_ref 0 {vdd}
xno_ref vin_ref 0 hold low ibias held_tap high keep_alive

* ka_on high with no current into the bias diode
vsupply_bias vin_bias 0 {vdd}
xdiode_idle idle_bias idle_bias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno_bias vin_bias 0 hold vref idle_bias held_tap high keep_alive

* take-over and stop, with vout held near 1.2 V through 1 kOhm at 100 uA of load
* ka_on rises at 5 us and falls at 45 us.
vsupply vin 0 {vdd}
vka ka_on 0 pwl(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0)
xdut vin 0 ka_out vref ibias fb_tap ka_on keep_alive
vsense ka_out vout 0
xdivider vout fb_tap 0 divider
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 100u
rhold hold vout 1k

* released level, the keep-alive alone on its divider, 100 pF and 100 uA
* ka_on is high from the start and falls at 45 us.
.subckt free_load vout
.include $ROOT/benches/load_100p.inc
.ends free_load
vsupply_free vin_free 0 {vdd}
vka_free ka_free 0 pwl(0 {vdd} 45u {vdd} 45.01u 0)
xfree vin_free 0 free_out vref ibias free_tap ka_free keep_alive
xfree_divider free_out free_tap 0 divider
xfree_load free_out free_load
iload_free free_out 0 dc 100u

.control
set num_threads=1
save vin_off vin_ref vin_bias xoff.gate xno_ref.gate xno_bias.gate i(vsupply_off) i(vsupply_ref) i(vsupply_bias) i(vsense) i(vsupply) vout ka_on free_out xdut.on
tran 10n 80u 0 10n

* draw from vin with ka_on low, after the start settles
meas tran supply_off avg i(vsupply_off) from=70u to=80u
let off_current_ua = -1e6*supply_off
echo "off_current_ua = $&off_current_ua"

* draw from vin with ka_on high and vref or the bias absent
meas tran supply_ref avg i(vsupply_ref) from=70u to=80u
meas tran supply_bias avg i(vsupply_bias) from=70u to=80u
let no_ref_current_ua = -1e6*supply_ref
let no_bias_current_ua = -1e6*supply_bias
echo "no_ref_current_ua = $&no_ref_current_ua"
echo "no_bias_current_ua = $&no_bias_current_ua"

* pass gate below vin in each off case
meas tran gate_off find v(xoff.gate) at=80u
meas tran gate_ref find v(xno_ref.gate) at=80u
meas tran gate_bias find v(xno_bias.gate) at=80u
let below_off = 1000*(v(vin_off)[0] - gate_off)
let below_ref = 1000*(v(vin_ref)[0] - gate_ref)
let below_bias = 1000*(v(vin_bias)[0] - gate_bias)
let gate_below_vin_mv = max(below_off, max(below_ref, below_bias))
echo "gate_below_vin_mv = $&gate_below_vin_mv"

* take-over, ka_on rising to 100 uA from the keep-alive
meas tran takeover_time when i(vsense)=100u rise=1 from=5u to=45u
let takeover_us = 1e6*takeover_time - 5.005
echo "takeover_us = $&takeover_us"

* stop, ka_on falling to a supply current under 0.5 uA
let supply_ua = -1e6*i(vsupply)
meas tran stop_time when supply_ua=0.5 fall=1 from=45.01u to=80u
let stop_us = 1e6*stop_time - 45.005
echo "stop_us = $&stop_us"
meas tran on_time when v(xdut.on)=0.75 fall=1 from=45.01u to=80u
let on_fall_us = 1e6*on_time - 45.005
echo "on_fall_us = $&on_fall_us"
meas tran source_before find i(vsense) at=44.9u
let source_before_ua = 1e6*source_before
echo "source_before_ua = $&source_before_ua"

* own output 4 us after ka_on falls, and before it
meas tran free_before find v(free_out) at=44.9u
meas tran free_after find v(free_out) at=49.005u
echo "free_level_v = $&free_before"
echo "released_level_v = $&free_after"
.endc

.end
