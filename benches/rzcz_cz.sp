talon-rail Rz-Cz as seen from the pass gate

.include ../spice/rzcz.spice

* supply, and the gate near its no-load level
vsupply vin 0 {vdd}
vgate gate 0 dc {vdd-0.2} ac 1

xdut gate vin rzcz

.control
set num_threads=1
save i(vgate)

* take Cz from the gate's reactance at 100 kHz, far below the Rz-Cz zero
ac lin 1 100k 100k
let zgate = -1/i(vgate)
let cz_pf = -1e12/(2*pi*100e3*imag(zgate))
let rz_kohm = real(zgate)/1e3
echo "cz_pf = $&cz_pf"
echo "rz_kohm = $&rz_kohm"
.endc

.end
