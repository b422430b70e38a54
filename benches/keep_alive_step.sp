talon-rail keep-alive load step

.include ../spice/keep_alive.spice
.include ../spice/divider.spice

* supply, bias diode and reference
vsupply vin 0 {vdd}
ifeed vin ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_in vref_source 0 0.9
rref vref_source vref 1k

* keep-alive on
von ka_on 0 {vdd}

xdut vin 0 vout vref ibias fb_tap ka_on keep_alive
xdivider vout fb_tap 0 divider

* 100 pF on-chip load
.include $ROOT/benches/load_100p.inc

* load steps 0 to 100 uA and back, 10 us edges
iload_step vout 0 pwl(0 0 20u 0 30u 100u 80u 100u 90u 0 140u 0)

.control
set num_threads=1
save vout
tran 20n 140u

* output just before each step
meas tran before_rise find v(vout) at=19.9u
meas tran before_fall find v(vout) at=79.9u
meas tran low_rise min v(vout) from=20u to=80u
meas tran high_rise max v(vout) from=20u to=80u
meas tran low_fall min v(vout) from=80u to=140u
meas tran high_fall max v(vout) from=80u to=140u

* largest departure from the level before either step
let rise_mv = 1000*max(abs(before_rise - low_rise), abs(high_rise - before_rise))
let fall_mv = 1000*max(abs(before_fall - low_fall), abs(high_fall - before_fall))
let deviation_mv = max(rise_mv, fall_mv)
echo "deviation_mv = $&deviation_mv"
echo "level_light_v = $&before_rise"
echo "level_heavy_v = $&before_fall"
.endc

.end
