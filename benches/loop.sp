talon-rail loop gain by double injection

.include ../spice/ldo_core.spice
.include ../spice/ea.spice
.include ../spice/trim_dac.spice
.include ../spice/pass_device.spice
.include ../spice/rzcz.spice
.include ../spice/divider.spice
.include ../spice/bleeder.spice
.include ../spice/comparator.spice
.include ../spice/mid_ref.spice
.include ../spice/cal_switches.spice
.include ../spice/brown_out.spice
.include ../spice/keep_alive.spice

.param iload=1m

* supply, bias and reference
vsupply vin 0 {vdd}
ibias_in vin ibias dc 2u
vref_in vref_src 0 0.9
rvref vref_src vref 1k

* cal low, clock idle, trim code 16
vlow low 0 0
vhigh high 0 {vdd}
rcal low cal 1k
rclk low cmp_clk 1k
rtrim4 high trim4 1k
rtrim3 low trim3 1k
rtrim2 low trim2 1k
rtrim1 low trim1 1k
rtrim0 low trim0 1k

xcore vin 0 vout vref ibias fb_tap fb_tap drive gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc {iload}

* Break the loop between the isolation switch (drive) and the pass gate, where the divider's
* path and the path from vout into ea's folding node both cross: vinj in series, iinj into drive.
vinj gate drive dc 0 ac 0
iinj 0 drive dc 0 ac 0

.control
set num_threads=1
save vout drive gate i(vinj)
op
print v(vout)

* voltage injection
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 10 1g
let tv = -v(drive)/v(gate)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 1g
let ib = -i(vinj)
let ti = (1 - ib)/ib

* combine both runs
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find tph at=ugf_hz
let pm_deg = 180 + phase_at_ugf
let dc_gain_db = db(tmag[0])
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"

* write the loop gain curve
let gain_db = db(tmag)
let phase_deg = tph
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
.endc

.end
