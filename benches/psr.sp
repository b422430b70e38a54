talon-rail supply rejection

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

* supply, bias and reference
vsupply vin 0 dc {vdd} ac 1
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

* loop closed, fb_tap on fb_in
xcore vin 0 vout vref ibias fb_tap fb_tap gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 1m

.control
set num_threads=1
save vout
op
ac dec 20 10 100meg
meas ac vout_db_1k find vdb(vout) at=1k
let psr_db = -vout_db_1k
echo "psr_db = $&psr_db"

* write the rejection curve
let rejection_db = -vdb(vout)
set wr_singlescale
set wr_vecnames
wrdata psr_curve.txt rejection_db
.endc

.end
