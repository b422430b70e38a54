talon-rail brown-out detection delay

.include ../spice/brown_out.spice

* supply ramps
* The slow fall from 1.52 to 1.33 V at 0.5 mV/us finds the trip level of this very sample and
* corner. vin then returns to 1.8 V, past the release level, and falls to 1.2 V at 1 V/us.
vsupply vin 0 pwl(0 1.8 10u 1.8 38u 1.52 418u 1.33 465u 1.8 500u 1.8 500.6u 1.2 520u 1.2)

* bias diode of ea fed with 2 uA from its own supply
vbias_supply bias_supply 0 1.8
ibias_in bias_supply ibias dc 2u
xbias_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference through 1 kOhm
vref_in vref_source 0 0.9
rref vref_source vref 1k

xdut vin 0 vref ibias bo brown_out

* next stage, a minimum inverter on vin
cload bo 0 20f
xnext_p bo_n bo vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_n bo_n bo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half of vin, the flag's crossing level
ehalf half 0 vin 0 0.5

.control
set num_threads=1
save vin bo half
tran 1n 520u 0 0.1u

* trip level from the slow fall
meas tran trip_v find v(vin) when v(bo)=v(half) rise=1 from=38u to=418u
set trip_v = "$&trip_v"

* fast fall, from vin crossing the trip level to bo crossing half of vin
* bo must have released on the way back up, or flag_time finds no rise and the run fails.
meas tran cross_time when v(vin)=$trip_v fall=1 from=500u to=501u
meas tran flag_time when v(bo)=v(half) rise=1 from=500u to=520u
let delay_us = 1e6 * (flag_time - cross_time)

echo "trip_v = $&trip_v"
echo "delay_us = $&delay_us"
.endc

.end
