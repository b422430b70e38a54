talon-rail keep-alive output level

.include ../spice/keep_alive.spice
.include ../spice/divider.spice

.param iload=0

* supply, bias diode and reference
vsupply vin 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ifeed bias_supply ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_in vref_source 0 0.9
rref vref_source vref 1k

* keep-alive on
von ka_on 0 {vdd}

xdut vin 0 ka_out vref ibias fb_tap ka_on keep_alive
vsense ka_out vout 0
xdivider vout fb_tap 0 divider

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc {iload}

.control
set num_threads=1
save vout i(vsupply) i(vsense)
op
let level_v = v(vout)
echo "level_v = $&level_v"

* own draw from vin, the output current taken off
let on_current_ua = -1e6*(i(vsupply) + i(vsense))
echo "on_current_ua = $&on_current_ua"
.endc

.end
