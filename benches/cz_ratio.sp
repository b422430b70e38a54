talon-rail Cz against the no-load gate capacitance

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

* loop closed, fb_tap on fb_in
xcore vin 0 vout vref ibias fb_tap fb_tap gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 0

* replicas of the pass device and Rz-Cz, biased at the core's no-load gate level
vtest_vin vin_t 0 {vdd}
vtest_out vout_t 0 1.2
vtest_gate gate_t 0 dc 1 ac 0
xpass_t vin_t gate_t vout_t pass_device
vtest_zc gate_z 0 dc 1 ac 0
xrzcz_t gate_z vin_t rzcz

.control
save vout gate i(vtest_gate) i(vtest_zc)
op
let gate_level = v(gate)
alter vtest_gate dc = $&gate_level
alter vtest_zc dc = $&gate_level
alter @vtest_gate[acmag] = 1
alter @vtest_zc[acmag] = 1
ac lin 1 100k 100k
let cg = abs(imag(i(vtest_gate)))/(2*pi*100e3)
let zz = -1/i(vtest_zc)
let cz = 1/(2*pi*100e3*abs(imag(zz)))
let cz_over_cg = cz/cg
let cg_pf = cg * 1e12
let cz_pf = cz * 1e12
echo "cg_pf = $&cg_pf"
echo "cz_pf = $&cz_pf"
echo "cz_over_cg = $&cz_over_cg"
.endc

.end
