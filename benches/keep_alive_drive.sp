talon-rail keep-alive pass device drive

.include ../spice/keep_alive.spice

* bias diode and reference
vbias_supply bias_supply 0 1.8
ifeed bias_supply ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_in vref_source 0 0.9
rref vref_source vref 1k

* hold fb_tap 100 mV low, so the OTA takes the pass gate to its lowest
vtap low_tap 0 0.8

* corner supply, output at its set point
vsupply vin 0 {vdd}
vset set_point 0 1.23
xset vin 0 set_point vref ibias low_tap vin keep_alive

* brown-out, 1.35 V supply with the output at 1.17 V
vbrown vin_brown 0 1.35
vsag sag 0 1.17
xbrown vin_brown 0 sag vref ibias low_tap vin_brown keep_alive

.control
set num_threads=1
save vin vin_brown set_point sag xset.gate xbrown.gate i(vset) i(vsag)
op
let source_ua = 1e6*i(vset)
let brownout_ua = 1e6*i(vsag)
let gate_low_v = v(xset.gate)
echo "source_ua = $&source_ua"
echo "brownout_ua = $&brownout_ua"
echo "gate_low_v = $&gate_low_v"
.endc

.end
