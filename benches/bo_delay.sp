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

xdut vin 0 vref ibias bo bo_out brown_out

* logic input and wiring on the flag, 1 pF on the port
cload_flag bo 0 5f
cload bo_out 0 1p
xnext_p logic_in bo vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnext_n logic_in bo 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* half of vin, the flag's crossing level, and the port's edge levels
ehalf half 0 vin 0 0.5
elow edge_low 0 vin 0 0.1
ehigh edge_high 0 vin 0 0.9

.control
set num_threads=1
save vin bo bo_out half edge_low edge_high

* Keep the step at 10 ns, so the port's edges are resolved. At 0.1 us they read up to 80 ns
* for edges of under 15 ns.
tran 1n 520u 0 10n

* trip level from the slow fall
meas tran trip_v find v(vin) when v(bo_out)=v(half) rise=1 from=38u to=418u
set trip_v = "$&trip_v"

* port edges, 10 to 90 % of vin, rising at the trip and falling at the release on the way back up
meas tran rise_start when v(bo_out)=v(edge_low) rise=1 from=38u to=418u
meas tran rise_stop when v(bo_out)=v(edge_high) rise=1 from=38u to=418u
meas tran fall_start when v(bo_out)=v(edge_high) fall=1 from=418u to=500u
meas tran fall_stop when v(bo_out)=v(edge_low) fall=1 from=418u to=500u
let rise_edge_ns = 1e9 * (rise_stop - rise_start)
let fall_edge_ns = 1e9 * (fall_stop - fall_start)

* fast fall, from vin crossing the trip level to the port crossing half of vin
* The flag must have released on the way back up, or flag_time finds no rise and the run fails.
meas tran cross_time when v(vin)=$trip_v fall=1 from=500u to=501u
meas tran flag_time when v(bo_out)=v(half) rise=1 from=500u to=520u
meas tran fast_start when v(bo_out)=v(edge_low) rise=1 from=500u to=520u
meas tran fast_stop when v(bo_out)=v(edge_high) rise=1 from=500u to=520u
let delay_us = 1e6 * (flag_time - cross_time)
let fast_edge_ns = 1e9 * (fast_stop - fast_start)

echo "trip_v = $&trip_v"
echo "delay_us = $&delay_us"
echo "rise_edge_ns = $&rise_edge_ns"
echo "fall_edge_ns = $&fall_edge_ns"
echo "fast_edge_ns = $&fast_edge_ns"
.endc

.end
