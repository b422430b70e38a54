# Calibration logic

sar_cal (rtl/sar_cal.sv) is the only logic of talon-rail. At every power-up it searches the error amplifier's 5-bit trim code by successive approximation, hands the pass gate back to the amplifier and tells the load when the output has settled. It also switches the keep-alive regulator, which holds the output while the main loop is open, and the bleeder, which loads the output once the main loop holds it alone. It runs on the 2 MHz clock from outside and is supplied from vin.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 2 MHz clock |
| en | input | 1 | enable; low resets every register asynchronously and opens the loop |
| bo | input | 1 | brown-out flag; high resets every register asynchronously and closes the loop |
| cmp | input | 1 | comparator decision, 1 when ea's output is above mid |
| cal | output | 1 | main loop open, for cal_switches and mid_ref |
| cmp_clk | output | 1 | comparator strobe, high for one clock period per trial bit |
| ready | output | 1 | the output has settled after calibration |
| ka_on | output | 1 | keep-alive regulator on, at its higher level |
| bleed_off | output | 1 | bleeder off |
| trim | output | 5 | trim code to trim_dac, trim[4] to trim4 |

## Sequence

sar_cal is in reset while en is low or bo is high. In reset, trim is 16 (10000), ready and cmp_clk are 0 and bleed_off is 1. With en low, cal is 1 and ka_on is 0, so both regulators are off. With en high and bo high, cal is 0 and ka_on is 1: the main loop stays closed and the keep-alive is on, so the output is held through the brown-out. Times below count from the release of reset, which is en rising while bo is low or bo falling while en is high, with one clock period of 500 ns.

| phase | clock cycles | ends at | action |
|---|---|---|---|
| synchronise the release | 2 | 1 us | two flip-flops release the sequencer |
| hand over | 8, only after a release by bo | adds 4 us | the main loop and the keep-alive both hold the output, then cal rises |
| settle | 13 after en, 4 after a hand-over | 7.5 us | the keep-alive brings the output up and ea reaches its open-loop level at code 16 |
| bit 4 to bit 0 | 5 x 4 | 17.5 us | set the trial bit, wait three cycles, strobe once, then keep the bit if cmp is 0 or clear it if cmp is 1; ka_on falls at the last decision |
| release | 2 | 18.5 us | the keep-alive steps to its lower level, under the main loop's |
| close | 1 | 19 us | cal falls, cmp_clk stays low from here on |
| start | 36 | 37 us | bleed_off falls after 26 cycles, ready rises after 36 and stays high until the next reset |

The times in the third column are for a release by en, which finds the loop open. A release by bo finds it closed: the hand-over adds 4 us and the settle is 4.5 us shorter, because the keep-alive has held the output through the hand-over, so every later time is 0.5 us earlier.

ka_on is high from en, in reset and through the search, and only the last decision clears it. It is en and one register combined without the clock, so a brown-out or a stopped clock never turns the keep-alive off while en is high. The keep-alive steps its level from about 1.23 V to about 1.17 V when ka_on falls, the loop closes three cycles later onto an output under its target, and the main loop takes the output from below. The keep-alive's amplifier stops by itself 16 to 18 us after ka_on falls, which leaves the main loop time to come in from below at ss_cold, where it is slowest. The bleeder turns on only once the main loop regulates, so its 48 uA never lands on the keep-alive alone, and ready rises after the keep-alive has stopped.

The settle after en is long because the keep-alive is then still bringing the output up, and the output's slope reaches ea's folding node through its lead capacitor Cf (0.5 pF). In whole-circuit runs with the 4-cycle settle, strobes taken while the output rose moved the search's code by one LSB at 3 of 16 seeds of the model bench, against the model's replay of static block runs.

A larger code raises ea's output, so cmp = 1 means that the trial code is too large. cmp_clk rises on the third clock edge after the trial bit is set, and cmp is sampled one period later, on the edge that lowers cmp_clk. The comparator's SR latch holds its decision during that period. The search picks the largest code whose ea output is below mid, and code 0 if every code is above it.

## Reset

The reset is asynchronous. As soon as en falls or bo rises, every output takes its reset value without a clock edge, in any phase of the sequence and after ready. A bo pulse of a few nanoseconds is enough. The release passes through the two-flop synchroniser, so a whole search then runs again from code 16 and ready rises 74 cycles after a release by en, or 73 cycles after a release by bo. en and bo are combined into one reset net ahead of the flip-flops, and they set and clear the loop's flip-flop directly.

A brown-out closes the loop instead of opening it, because the keep-alive's 1 uA amplifier cannot catch a load that the main pass device drops within nanoseconds: with 112 uA on 100 pF the output falls 1.1 V/us. The main loop keeps the output while the keep-alive, already on, takes it over during the brown-out and the 8 cycles of hand-over, and the loop opens only then (doc/notes/logic-brown-out-hand-over.md).

## Registers

| register | bits | reset | function |
|---|---|---|---|
| en_sync | 2 | 00 | synchroniser of the reset's release, its D input is tied to 1 |
| phase | 3 | SETTLE | SETTLE, SEARCH, RELEASE, CLOSE, START, IDLE |
| count | 6 | 0 | cycles within a phase or trial bit |
| bit_index | 3 | 4 | trial bit |
| trim | 5 | 10000 | trim code |
| open_loop | 1 | 1 on en low, 0 on bo | main loop open; set and cleared asynchronously, mapped to a flip-flop with set and reset |
| released | 1 | 0 | keep-alive released after the last decision |
| bleeding | 1 | 0 | bleeder on after the close |
| handed_over | 1 | 0 | the hand-over has run, so the settle is short |
| cmp_clk, ready | 1 each | 0, 0 | registered outputs |

cal is !en or open_loop, ka_on is en and not released, and bleed_off is cal or not bleeding. The other outputs come straight from a flip-flop, so cmp_clk is never a gated clock.

## Power-up

A brown-out detector raises bo while vin is below its threshold, and bo also serves as the power-on reset. While vin ramps up through the range where the flip-flops already work, bo is high and holds sar_cal in reset, so en may be tied high. After a supply dip, bo resets the logic in the same way, and a whole search runs again once vin is back and bo falls.

## Cosimulation

In ngspice, spice/sar_cal.spice runs sar_cal as a d_cosim device with Icarus (build/sar_cal.vvp, made by `make cosim`), and talon_ldo.spice places it beside ldo_core. rtl/sar_cal_cosim.sv gives d_cosim one input and one output vector. d_cosim maps the first node of each list to the top bit of the vector.

| vector | bits, first node first |
|---|---|
| digital_in[4:0] | clk, en, cmp, bo, powered |
| digital_out[9:0] | cal_n, cmp_clk, ready, ka_on, bleed_off_n, trim4_n, trim3, trim2, trim1, trim0 |

cal, bleed_off and trim4 leave the wrapper inverted and are inverted back by d_inverter models in the event domain. The bridges read 0 until Icarus first reports, so the analog operating point is then solved in the reset state (cal high, code 16). The input adc_bridge has one threshold at 0.75 V, because levels between two thresholds reach Icarus as x and double-clock the logic.

The wrapper is the model of the flip-flops' power-up, and sar_cal itself stays as it is synthesised. A second adc_bridge senses vin as powered, with its threshold at 0.9 V. While vin is below it, the flip-flops are taken as unable to hold their state, and the wrapper forces the state that does most harm: the search finished, the loop closed, the keep-alive released, the bleeder on, ready high and a trim code drawn from a fixed seed (25). Only a reset clears it. While powered is low the wrapper also passes en as high, bo as low and the clock as stopped, so a flag that is already high when vin crosses 0.9 V reaches sar_cal as a rising edge. Icarus on its own would start every register at x, which the first reset clears, so a bench without this model passes whatever the detector does.

Each of the ten outputs leaves its dac_bridge (0 to {vdd}, 2 ns edges) through two inverters of kit devices supplied from vin (pfet 1/0.15 and nfet 0.5/0.15, then pfet 2/0.15 and nfet 1/0.15), so its level follows vin through a dip or a power-up instead of the bridge's fixed level.

## Verification

`make sar-bench` runs two testbenches in Icarus on the RTL and on a Yosys netlist of sky130_fd_sc_hd cells (the kit's Verilog models with unit delays), and prints `failures = N` last. It exits non-zero only when a testbench cannot compile or ends without its count.

tb/amp_model.sv stands in for the amplifier and the comparator. The amplifier's output is above mid when the code exceeds a threshold, and it follows a new code after 1.2 us. The comparator decides on the rising edge of cmp_clk, and its output is x for the first 250 ns after that edge and before its first strobe after a reset.

| check | testbench | slip that it catches |
|---|---|---|
| chosen code for every threshold from -1 to 32 | sar_cal_tb | inverted keep or clear, wrong bit order, lost bit |
| 38 cycles from the release of reset to cal falling, 37 after a release by bo | both | wrong synchroniser, hand-over, settle or bit length |
| 36 cycles from cal falling to ready | both | wrong start count |
| ka_on falling once a search, three cycles before cal falls, and bleed_off falling 26 cycles after it | sar_cal_tb | a keep-alive released late or twice, a bleeder on before the keep-alive stops |
| ka_on high and cal low 20 ns after bo rises and at every clock edge while bo is high; ka_on low and cal high 20 ns after en falls | both | a keep-alive cleared by the reset, a brown-out that opens the loop |
| bo raised with the clock stopped and held 20 us, released before or after the clock restarts, or en dropped: outputs at their reset values without a clock, then a whole search | sar_cal_tb | a keep-alive or a loop that needs the clock to hold its state |
| five strobes, each with its trial bit set and the lower bits clear | sar_cal_tb | missing or extra strobe, strobe on the wrong code |
| three cycles between a code change and the strobe | sar_cal_tb | strobe before ea settles |
| decision at least half a period after the strobe | sar_cal_tb and the model's x | cmp sampled while the comparator regenerates |
| no strobe outside the search, no output change once ready | sar_cal_tb | cmp_clk left running after the close |
| no x or z on any output at every clock edge | both | register without reset, cmp sampled before a strobe |
| reset values with the clock stopped, and 20 ns after en falls at every cycle of the sequence at two clock phases | sar_cal_reset_tb | synchronous reset, register left out of the reset |
| a full search after those resets | sar_cal_reset_tb | state that survives a reset |
| reset values 20 ns after bo rises, before the next clock edge, in every bo case | both | bo ignored in some phase, bo taken at a clock edge |
| reset values at every clock edge while bo is high, and while en is low after en and bo change together | sar_cal_tb | a search that starts before bo falls, or on bo falling while en is low |
| after bo falls with en high, 37 and 36 cycles, five strobes and the right code (of a new threshold in sar_cal_tb) | both | a synchroniser released by en alone, a decision that survives bo |
| power-up of a copy with en tied high and bo high, from unknown registers with the clock stopped, then a search after bo falls | sar_cal_reset_tb | a register that bo leaves out of the reset, a false ready at power-up |

The bo cases of sar_cal_tb release en 100 ns after a clock edge (edge 0) and raise bo 5, 250 and 470 ns after each later edge up to edge 80, and after edge 120. bo thus rises in the synchroniser (edges 0 and 1), the settle count (2 to 14), every cycle of each trial bit (trial set, two cycles of waiting, strobe high), just after each decision edge, in the release (35 and 36), the close (37), the start count (38 to 73) and after ready (74 on). The earliest of them raises bo 105 ns after edge 0, 5 ns after en. In these 246 cases bo is held for three cycles. In 32 more cases bo is a pulse of 500, 250, 5 or 2 ns, starting 30, 130, 320 or 470 ns after edge 22 (bit 3, strobe high) or edge 80 (after ready). In 12 cases en and bo change at the same instant, 100 or 380 ns after an edge: both rising, both falling, bo falling as en rises, and bo rising as en falls. The two kinds in which en falls interrupt a search in bit 3 or after ready. The threshold changes while bo is high, so every search after a bo case must find a new code. sar_cal_reset_tb also raises bo after every number of cycles from 0 to 80 at two phases of the clock, with en held high, as it drops en. Six more cases of sar_cal_tb stop the clock after ready at two phases and raise bo for 20 us, then release bo with the clock still stopped, restart the clock before releasing bo, or drop en. In all, sar_cal_tb runs 34 searches, 290 bo cases and 6 stopped-clock cases, and sar_cal_reset_tb makes 1098 checks.

Four planted faults in tests/faults/ are `[[fault]]` entries of signoff/talon_rail.toml. signoff applies each patch to a copy of the project and requires the logic_bench row to fail there. Each patch starts by saying that it is a deliberate test bug.

| patch | slip | failures with the patch |
|---|---|---|
| keep_on_cmp_high.patch | the trial bit is kept when cmp is 1 | 678 |
| short_settle_wait.patch | the strobe comes after two cycles of settling | 5540 |
| bo_ignored_in_idle.patch | bo resets the logic only until the sequence reaches IDLE, so a brown-out after ready leaves ready high on the old code | 1326 |
| ka_on_cleared_by_reset.patch | ka_on follows the reset instead of en, so a brown-out turns the keep-alive off with the main loop | 3074 |

The counts are from one run of `sh tb/sar_bench.sh` on a patched copy of the RTL for each patch, on 2026-12-25, with the keep-alive and bleeder checks in both testbenches.

## Flow

`make sar-flow` runs flow/sar_flow.sh, which takes sar_cal through the stock OpenROAD flow on sky130hd in build/logic/flow. The flow repairs and times the slow (ss_100C_1v40) and fast (ff_n40C_1v95) Liberty corners, with the 5 % derate of flow/constraint.sdc. en and bo are false paths because the reset that they form is released through the synchroniser, and cmp has half a period of input delay. The script then runs the reset test on the routed netlist and reads the routed design back into OpenROAD with its extracted parasitics.

| figure | routed result |
|---|---|
| setup_slack_ns | 243.226 (slow corner) |
| hold_slack_ns | 0.090 (fast corner) |
| violations | 0 (router, DRC report and antenna nets) |
| routed_reset_failures | 0 |
| logic_iq_ua | 1.732 |

The figures are from the `make sar-flow` run of 2026-12-26 (01:33 UTC) on the RTL with the keep-alive and bleeder outputs. The flow repairs hold with a margin of 0.1 ns (HOLD_SLACK_MARGIN in flow/config.mk), and the routed design keeps 0.090 ns of it. The run before those outputs were added recorded 244.308 ns, 0.095 ns, no violations and 1.397 uA.

logic_iq_ua is the total power of the tt_025C_1v80 corner divided by 1.8 V, with the clock running and every other net still, as in the idle state after calibration. The block holds 27 flip-flops, one of them open_loop's with set and reset (sky130_fd_sc_hd__dfbbp_1).
