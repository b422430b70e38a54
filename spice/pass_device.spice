* talon-rail pass device

.subckt pass_device vin gate vout

* 2.5 mm in ten groups of 250 um, sized for 10 mA at ss_cold with 0.3 V dropout
* Drawn as fifty fingers of 50 um, which LVS merges into these groups
xgroup1 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup2 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup3 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup4 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup5 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup6 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup7 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup8 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup9 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58
xgroup10 vout gate vin vin sky130_fd_pr__pfet_01v8 w=250 l=0.15 ad=72.5 as=72.5 pd=500.58 ps=500.58

.ends pass_device
