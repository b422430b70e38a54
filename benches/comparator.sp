talon-rail comparator decision at 1 mV overdrive

.include ../spice/comparator.spice

.param half = {vdd / 2}

* supplies, the comparator on its own source for its idle current
vsupply vin 0 {vdd}
vcomparator vin_cmp 0 {vdd}

* 2 MHz clock through 1 kOhm, stopped low after the third strobe
vclk clk_source 0 pwl(0 0 250n 0 252n {vdd} 500n {vdd} 502n 0 750n 0 752n {vdd} 1000n {vdd} 1002n 0
+ 1250n 0 1252n {vdd} 1500n {vdd} 1502n 0)
rclk clk_source clk 1k

* inp steps between -1 mV and +1 mV around vin/2 during the clock's low phases
vinp inp_source 0 pwl(0 {half - 1m} 600n {half - 1m} 602n {half + 1m} 1100n {half + 1m} 1102n {half - 1m})
* Both inputs see the same 100 kOhm and 50 fF, so kickback is common mode and the figure
* is the comparator's own resolution. In calibration an unequal kickback only shifts the
* decision at ea's output, where it is divided by ea's gain.
rinp inp_source inp 100k
cinp inp 0 50f
vinn inn_source 0 {half}
rinn inn_source inn 100k
cinn inn 0 50f

xdut vin_cmp 0 inp inn clk out comparator
cload out 0 10f

.control
tran 0.1n 2u

* time from each strobe's clock edge to the output, +1 mV then -1 mV
let level = v(vin)[0] / 2
set half_level = "$&level"
meas tran rise_ns trig v(clk) val=$half_level rise=2 targ v(out) val=$half_level rise=1 td=700n
meas tran fall_ns trig v(clk) val=$half_level rise=3 targ v(out) val=$half_level fall=1 td=1200n
let decision_ns = 1e9 * ((rise_ns gt fall_ns) * rise_ns + (rise_ns le fall_ns) * fall_ns)

* decisions at the end of each clock-high phase
meas tran first find v(out) at=490n
meas tran second find v(out) at=990n
meas tran third find v(out) at=1490n
let resolves = (first lt level) * (second gt level) * (third lt level)

* kickback on the 100 kOhm input over one whole strobe
let deviation = abs(v(inp) - v(inp_source))
meas tran kick max deviation from=740n to=1090n
let kickback_mv = 1000 * kick

* idle current with the clock stopped low
meas tran idle avg i(vcomparator) from=1800n to=2000n
let idle_na = -1e9 * idle

echo "decision_ns = $&decision_ns"
echo "resolves = $&resolves"
echo "kickback_mv = $&kickback_mv"
echo "idle_na = $&idle_na"
.endc

.end
