talon-rail feedback divider ratio

.include ../spice/divider.spice

* output driven at 1.2 V through 10 Ohm
vdrive drive 0 1.2
rdrive drive vout 10

* mux and ea input on the tap
cload fb_tap 0 0.2p

xdut vout fb_tap 0 divider

.control
set num_threads=1
save vout fb_tap
op

* error of fb_tap/vout from 0.75, in percent of 0.75
let ratio = v(fb_tap) / v(vout)
let error_pct = 100 * abs(ratio - 0.75) / 0.75
echo "ratio = $&ratio"
echo "error_pct = $&error_pct"
.endc

.end
