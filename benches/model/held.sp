talon-rail model: ldo_core held at one trim code, loop closed at 1 mA

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ldo_core.spice

* analog core first, so a seed draws the devices of the whole circuit
* It is wired as in talon_ldo, with fb_tap on fb_in and the drive on the pass gate.
xcore vin 0 vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* supply, reference and bias, as in the calibrate bench
vin vin_pin 0 {vdd}
rsupply vin_pin vin 0.2
vref vref_src 0 dc 0.9 ac 1
rref vref_src vref 1k
ibias vin ibias 2u

* cal low, comparator clock stopped low
vcal cal_src 0 0
rcal cal_src cal 1k
vclk clk_src 0 0
rclk clk_src cmp_clk 1k

* trim code, set by the model bench
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
vtrim3 trim3_src 0 0
rtrim3 trim3_src trim3 1k
vtrim2 trim2_src 0 0
rtrim2 trim2_src trim2 1k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 1k
vtrim0 trim0_src 0 0
rtrim0 trim0_src trim0 1k

* load as in the calibrate bench
.include $ROOT/benches/load_100p.inc
rload vout 0 {1.2 / max(iload, 1e-15)}
.param iload=1m

* The noise analysis solves its own operating point, which needs this start.
.nodeset v(vout)=1.2 v(fb)=0.9

.control
set num_threads=1
.endc

.end
