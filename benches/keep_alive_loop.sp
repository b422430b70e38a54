talon-rail keep-alive loop gain

.include ../spice/keep_alive.spice
.include ../spice/divider.spice

.param iload=0

* supply, bias diode and reference
vsupply vin 0 {vdd}
ifeed vin ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vref_in vref_source 0 0.9
rref vref_source vref 1k

* keep-alive on
von ka_on 0 {vdd}

* break the loop at the OTA's fb_tap input
* The tap reaches the input through 1 GH at DC, and 1 F injects the AC there. The input is a
* gate, so the break removes only its small capacitance from the tap.
xdut vin 0 vout vref ibias fb_input ka_on keep_alive
xdivider vout fb_tap 0 divider
lbreak fb_tap fb_input 1g
cinject fb_input inject 1
vinject inject 0 dc 0 ac 1

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc {iload}

.control
set num_threads=1
save vout fb_tap fb_input
op
ac dec 40 10 100meg

* loop gain returned to the tap
let loop_gain = -v(fb_tap)/v(fb_input)
let gain_mag = mag(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac crossover_hz when gain_mag=1 fall=1
meas ac phase_at_crossover find phase_deg at=crossover_hz
let pm_deg = 180 + phase_at_crossover
let crossover_khz = crossover_hz/1000
let dc_gain_db = db(gain_mag[0])
echo "pm_deg = $&pm_deg"
echo "crossover_khz = $&crossover_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
