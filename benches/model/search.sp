talon-rail model: ldo_core in the calibration search's configuration

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/ldo_core.spice

* analog core first, so a seed draws the devices of the whole circuit
xcore vin 0 vout vref ibias fb fb gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* supply, reference and bias, as in the calibrate bench
vin vin_pin 0 {vdd}
rsupply vin_pin vin 0.2
vref vref_src 0 0.9
rref vref_src vref 1k
ibias vin ibias 2u

* cal high, one comparator strobe through 1 kOhm with the logic's 2 ns edges
* The strobe starts at 10 ns, so every operating point has the comparator in reset.
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 1u 2u)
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

* Drive inp from a source that overrides the calibration switch. Its current through the
* switch and rref moves vref a little, so the input is read back as v(inp) - v(vref). The
* model bench opens rinp for the search's transient, where the calibration switch alone ties
* inp to vref as in the whole circuit, because ea's settling between strobes depends on it.
vinp inp_force 0 0.9
rinp inp_force xcore.inp 1

.control
set num_threads=1

* The model reads an input offset of microvolts as the difference of two node voltages, so
* operating points converge well below the deck's usual tolerance.
option reltol=1e-6 vntol=1e-9
.endc

.end
