talon-rail brown-out thresholds, supply current and low-supply flag

.include ../spice/brown_out.spice

* supply ramps
* 1.8 V down to 1.2 V and back at 0.5 mV/us, then four power-up ramps from 0 to 1.8 V at
* 2 mV/us: with ibias and vref, with neither, without ibias and without vref.
vsupply vin 0 pwl(0 1.8 20u 1.8 1220u 1.2 1240u 1.2 2440u 1.8 2460u 1.8
+ 2462u 0 2480u 0 3380u 1.8 3400u 1.8
+ 3402u 0 3420u 0 4320u 1.8 4340u 1.8
+ 4342u 0 4360u 0 5260u 1.8 5280u 1.8
+ 5282u 0 5300u 0 6200u 1.8)

* bias diode of ea fed with 2 uA from its own supply
vbias_supply bias_supply 0 1.8
ibias_in bias_supply ibias pwl(0 2u 3405u 2u 3407u 0 5285u 0 5287u 2u)
xbias_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through 1 kOhm
vref_in vref_source 0 pwl(0 0.9 3405u 0.9 3407u 0 4345u 0 4347u 0.9 5285u 0.9 5287u 0)
rref vref_source vref 1k

xdut vin 0 vref ibias bo bo_out brown_out

* logic input and wiring on the flag, 1 pF on the port
cload_flag bo 0 5f
cload bo_out 0 1p
xnext_p logic_in bo vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_n logic_in bo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half of vin, the flag's crossing level
ehalf half 0 vin 0 0.5

.control
set num_threads=1
save vin bo bo_out half vsupply#branch
tran 0.1u 6200u 0 0.5u

* supply current at 1.8 V before the ramp
meas tran supply avg vsupply#branch from=10u to=20u
let supply_ua = -1e6 * supply

* thresholds at the port, rising on the way down and falling on the way up
meas tran rise_v find v(vin) when v(bo_out)=v(half) rise=1 from=20u to=1240u
meas tran fall_v find v(vin) when v(bo_out)=v(half) fall=1 from=1240u to=2460u
let hysteresis_mv = 1000 * (fall_v - rise_v)

* least of bo/vin and bo_out/vin from 0.8 V to 10 mV under the release level with ibias
* and vref, and from 0.8 V to 1.8 V with either absent
let window_top = fall_v - 0.01
set window_top = "$&window_top"
meas tran present_start when v(vin)=0.8 rise=1 from=2470u to=3380u
meas tran present_stop when v(vin)=$window_top rise=1 from=2470u to=3380u
set present_start = "$&present_start"
set present_stop = "$&present_stop"
let ratio = ((v(bo) lt v(bo_out)) * v(bo) + (v(bo) ge v(bo_out)) * v(bo_out)) / (v(vin) + 1e-6)
meas tran ratio_present min ratio from=$present_start to=$present_stop
meas tran neither_start when v(vin)=0.8 rise=1 from=3410u to=4320u
meas tran no_ibias_start when v(vin)=0.8 rise=1 from=4350u to=5260u
meas tran no_vref_start when v(vin)=0.8 rise=1 from=5290u to=6200u
set neither_start = "$&neither_start"
set no_ibias_start = "$&no_ibias_start"
set no_vref_start = "$&no_vref_start"
meas tran ratio_neither min ratio from=$neither_start to=4320u
meas tran ratio_no_ibias min ratio from=$no_ibias_start to=5260u
meas tran ratio_no_vref min ratio from=$no_vref_start to=6200u
let least = (ratio_neither lt ratio_no_ibias) * ratio_neither + (ratio_neither ge ratio_no_ibias) * ratio_no_ibias
let ratio_absent = (least lt ratio_no_vref) * least + (least ge ratio_no_vref) * ratio_no_vref
let low_supply_ratio = (ratio_present lt ratio_absent) * ratio_present + (ratio_present ge ratio_absent) * ratio_absent

echo "supply_ua = $&supply_ua"
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "ratio_present = $&ratio_present"
echo "ratio_neither = $&ratio_neither"
echo "ratio_no_ibias = $&ratio_no_ibias"
echo "ratio_no_vref = $&ratio_no_vref"
echo "low_supply_ratio = $&low_supply_ratio"
.endc

.end
