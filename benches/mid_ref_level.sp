talon-rail mid-supply reference level

.include ../spice/mid_ref.spice

* supply
vsupply vin 0 {vdd}

* cal rises at 100 ns with a 2 ns edge through 1 kOhm
vcal cal_source 0 pwl(0 0 100n 0 102n {vdd})
rcal cal_source cal 1k

* the comparator's input gate and wiring on mid
cmid mid 0 5f

xdut vin 0 cal mid mid_ref

.control
set num_threads=1
save v(mid) v(vin)
tran 0.5n 1.1u

* mid against half the supply, 1 us after cal rises
meas tran mid_level find v(mid) at=1.1u
let mid_error_mv = 1000 * abs(mid_level - v(vin)[0] / 2)
echo "mid_error_mv = $&mid_error_mv"
.endc

.end
