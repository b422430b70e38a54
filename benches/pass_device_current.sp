talon-rail pass device current at 0.3 V dropout

.include ../spice/pass_device.spice

* rail, output held 0.3 V below it, and the gate 0.1 V above the amplifier's lowest output
vsupply vin 0 {vdd}
voutput vout 0 {vdd-0.3}
vdrive drive 0 0.45
rdrive drive gate 1k

xdut vin gate vout pass_device

.control
set num_threads=1
op
let current_ma = 1000*i(voutput)
echo "current_ma = $&current_ma"
.endc

.end
