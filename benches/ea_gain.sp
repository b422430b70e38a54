talon-rail error amplifier open-loop gain into the pass gate load

.include ../spice/ea.spice

* supply, bias, reference input and the output's own supply
vsupply vin 0 {vdd}
ibias_in vin ibias dc 2u
vinn inn 0 0.9
vvout vout 0 1.2

* trim DAC at mid code, 31 units of 81 nA shared about equally between the folding nodes
isink_a fold_a 0 dc 1.25u
isink_b fold_b 0 dc 1.25u

* largest no-load gate capacitance of the pass device
cgate out 0 2p

* Hold out at vdd - 0.8 V by a servo on inp, fed through 1 GH so that it acts at DC only.
* The stimulus reaches inp through 1 F, which is open at DC.
vtarget target 0 {vdd-0.8}
vcommon common 0 0.9
eservo servo common target out 100
lservo servo inp 1e9
cstim inp stim 1
vstim stim 0 dc 0 ac 1

xea vin 0 inp inn out ibias fold_a fold_b dac_bias vout ea

.control
set num_threads=1
save out inp target
op
let out_v = v(out)
let inp_v = v(inp)
let held = abs(v(out) - v(target)) lt 0.01
echo "out_v = $&out_v"
echo "inp_v = $&inp_v"

* gain from inp to out at 10 Hz, only with out on target
ac dec 1 10 10
let gain_db = db(mag(v(out)/v(inp)))
if op1.held
  echo "gain_db = $&gain_db"
else
  echo "out is off target, no gain figure"
end
.endc

.end
