talon-rail bleeder sink current

.include ../spice/bleeder.spice

* output held at 1.2 V through a small series resistance
vsupply vin 0 {vdd}
voutput vout_source 0 1.2
rout vout_source vout 10

* 2 uA into a bias diode drawn as ea's
ifeed vin ibias dc 2u
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off low, the main loop closed
voff off 0 0

xdut vout 0 ibias off bleeder

.control
set num_threads=1
op
let sink_ua = 1e6 * (v(vout_source) - v(vout)) / 10
let switch_drop_mv = 1000 * (v(vout) - v(xdut.sink))
echo "sink_ua = $&sink_ua"
echo "switch_drop_mv = $&switch_drop_mv"

* raise off to vin and read what is left from the branch current, below the node tolerance
let off_high = v(vin)
alter voff dc = $&off_high
op
let off_na = -1e9 * i(voutput)
echo "off_na = $&off_na"
.endc

.end
