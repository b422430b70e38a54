* talon-rail keep-alive regulator

.subckt keep_alive vin vss vout vref ibias fb_tap ka_on

* sense vref and the bias, ok high only while both are present
* The stack's bias device copies ea's diode, so it sinks up to 2 uA against the tens of nA of
* the long pull-ups and holds ok_n near vss.
xok_ref ok_n vref ok_stack vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_bias ok_stack ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xweak_ref ok_n vref vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xweak_bias ok_n ibias vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_p ok ok_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_n ok ok_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* invert ka_on
xka_p ka_n ka_on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xka_n ka_n ka_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold run at vin while ka_on is high, then let it fall at about 0.1 V/us
* The amplifier must outlive the main loop's slowest take-over from below, about 13 us
* after ka_on falls at ss_cold on the extracted top, so on falls 16 to 18 us after ka_on.
xrun_up run ka_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_cap run vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xrun_on run ka_n run_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_sink1 run_sink ibias run_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrun_sink2 run_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* square run up into on
* The first inverter is long, so the slow edge draws well under a microampere through it.
xrun_1p run_n run vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_1n run_n run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrun_2p on run_n vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun_2n on run_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mirror a tail of about 1 uA from the ea bias diode (w=1 l=2 at 2 uA), switched by on
* The short switch drops under 10 mV, so the tail keeps its headroom at 1.35 V.
xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_on source on tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* put three of the five vref fingers on vref while ka_on is high, and on vss once released
xstep_n step ka_on vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstep_p step ka_n vref vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstep_off step ka_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* compare fb_tap with vref through a ratioed pair in weak inversion
* With ka_on high, 30 um on vref against 18 um on fb_tap balance with fb_tap about 17 mV above
* vref, so the output sits near 1.222 V, above the main loop at every seed. Released, 12 um
* against 18 um balance with fb_tap about 22 mV below, so the output steps to about 1.17 V,
* under the main loop, which then takes the output from below. The large gates hold the pair's own offset near
* 1 mV sigma.
xin_tap node_d fb_tap source vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58
xin_ref1 gate vref source vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_ref2 gate vref source vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_step1 gate step source vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_step2 gate step source vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_step3 gate step source vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* load the pair with a low-threshold mirror, cut once the amplifier stops
* A long pfet_01v8 diode needs 1.1 V at ss_cold, which leaves the pair no headroom at 1.35 V.
xload_d node_d node_d vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_o gate node_d vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcut node_d on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pass device, at least 150 uA at ss_cold and 1.5 V, and 115 uA at 1.35 V with 0.18 V across it
* The short channel has the lowest threshold of the pfet_01v8 bins, so the gate's lowest
* level (0.2 V at ss_cold) drives it far harder than a longer one.
xpass vout gate vin vin sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Miller compensation from the gate to vout
* Cc sets a crossover of about 240 kHz at no load and ss_hot. Rz (81 kOhm) puts a zero near
* 760 kHz that holds the no-load phase margin above 60 degrees.
xrz gate comp vss sky130_fd_pr__res_high_po w=0.5 l=125
xcc comp vout sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* pull the gate to vin once the amplifier stops, and at once while vref or the bias is absent
xoff gate on vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xabsent gate ok vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends keep_alive
