talon-rail error amplifier bias and slew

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
vref_in vref_src 0 pwl(0 0.9 1u 0.9 1.01u 0.8 5u 0.8 5.01u 0.9)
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

* loop closed, fb_tap on fb_in, ea's drive into the gate through a 0 V sense source
xcore vin 0 vout vref ibias fb_tap fb_tap drive gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core
vsense drive gate 0

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
* no load, so the pass gate sits at its highest
iload_dc vout 0 dc 0

* Device names inside ea are lost on extraction, so each vdsat is read from a replica of the same
* size whose terminals follow ea's nets through unit-gain copies. The replicas draw nothing from ea.
eibias ibias_g 0 ibias 0 1
etail_a_d tail_a_d 0 xcore.xea.tail_a 0 1
etail_b_d tail_b_d 0 xcore.xea.tail_b 0 1
xrep_tail_a tail_a_d ibias_g 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.51 as=1.51 pd=10.98 ps=10.98
xrep_tail_b tail_b_d ibias_g 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=2 ad=1.51 as=1.51 pd=10.98 ps=10.98

evbp vbp_g 0 xcore.xea.vbp 0 1
evcp vcp_g 0 xcore.xea.vcp 0 1
efold_a fold_a_c 0 xcore.fold_a 0 1
efold_b fold_b_c 0 xcore.fold_b 0 1
emirror mirror_c 0 xcore.xea.mirror 0 1
eout out_c 0 xcore.ea_out 0 1
xrep_src_a fold_a_c vbp_g vin vin sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrep_src_b fold_b_c vbp_g vin vin sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrep_cas_a mirror_c vcp_g fold_a_c vin sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xrep_cas_b out_c vcp_g fold_b_c vin sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

.control
set num_threads=1
save vout xcore.ea_out vsense#branch
op

* headroom of the tail halves
let tail_a = abs(@m.xrep_tail_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrep_tail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_b = abs(@m.xrep_tail_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrep_tail_b.msky130_fd_pr__nfet_01v8[vdsat])
let tail_headroom_mv = 1000*((tail_a lt tail_b)*tail_a + (tail_a ge tail_b)*tail_b)

* headroom of the PMOS folding sources and cascodes
let pmos_a = abs(@m.xrep_src_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep_src_a.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_b = abs(@m.xrep_src_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep_src_b.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_c = abs(@m.xrep_cas_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep_cas_a.msky130_fd_pr__pfet_01v8[vdsat])
let pmos_d = abs(@m.xrep_cas_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrep_cas_b.msky130_fd_pr__pfet_01v8[vdsat])
let least_ab = (pmos_a lt pmos_b)*pmos_a + (pmos_a ge pmos_b)*pmos_b
let least_cd = (pmos_c lt pmos_d)*pmos_c + (pmos_c ge pmos_d)*pmos_d
let cascode_headroom_mv = 1000*((least_ab lt least_cd)*least_ab + (least_ab ge least_cd)*least_cd)
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "cascode_headroom_mv = $&cascode_headroom_mv"

* 100 mV reference steps, down then up
tran 2n 10u
let iout = i(vsense)
let iout_settled = iout[0]
let iout_delta = abs(iout - iout_settled)
meas tran source_peak max iout_delta from=1u to=5u
meas tran sink_peak max iout_delta from=5u to=10u
let slew_ua = 1e6*((source_peak lt sink_peak)*source_peak + (source_peak ge sink_peak)*sink_peak)
echo "slew_ua = $&slew_ua"
.endc

.end
