talon-rail mux and isolation switch on-resistance

.include ../spice/cal_switches.spice

* supply and calibration low
vsupply vin 0 {vdd}
vcal cal_source 0 0
rcal cal_source cal 1k

* feedback tap and reference
* Feed fb_in through a low resistance, so the test current leaves it at 0.9 V.
vfb fb_source 0 0.9
rfb fb_source fb_in 100
vref vref_source 0 0.9
rref vref_source vref 1k

* amplifier side of the isolation switch
vea ea_source 0 0.4
rea ea_source ea_out 1k

xdut vin 0 cal inp fb_in vref ea_out gate cal_switches

* test currents into the switched nodes
itest_inp 0 inp dc 0
itest_gate 0 gate dc 0

.control
* measure each path from the change in drop between two test currents
* The mux takes 2 uA in each direction, so its level stays centred on 0.9 V.
alter itest_inp dc = -2u
op
let zero = v(inp) - v(fb_in)
set mux_zero = "$&zero"
let zero = v(gate) - v(ea_out)
set iso_low_zero = "$&zero"
let level = v(vin) - 0.4
set iso_high_level = "$&level"
alter itest_inp dc = 2u
alter itest_gate dc = 10u
op
let ron = (v(inp) - v(fb_in) - ($mux_zero)) / 4u
set ron_ohm = "$&ron"
let ron = (v(gate) - v(ea_out) - ($iso_low_zero)) / 10u
set iso_ron_low_ohm = "$&ron"

* move the pass gate level to vin - 0.4 V
alter itest_gate dc = 0
alter vea dc = $iso_high_level
op
let zero = v(gate) - v(ea_out)
set iso_high_zero = "$&zero"
alter itest_gate dc = 10u
op
let ron = (v(gate) - v(ea_out) - ($iso_high_zero)) / 10u
set iso_ron_high_ohm = "$&ron"
let ron = ($iso_ron_low_ohm gt $iso_ron_high_ohm) * $iso_ron_low_ohm + ($iso_ron_low_ohm le $iso_ron_high_ohm) * $iso_ron_high_ohm

echo "ron_ohm = $ron_ohm"
echo "iso_ron_low_ohm = $iso_ron_low_ohm"
echo "iso_ron_high_ohm = $iso_ron_high_ohm"
echo "iso_ron_ohm = $&ron"
.endc

.end
