talon-rail gate swing margins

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
vref_in vref_src 0 0.9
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

xcore vin 0 vout vref ibias fb_tap fb_in gate gate cal cmp_clk cmp trim4 trim3 trim2 trim1 trim0 bo brown_out 0 vin 0 ldo_core

* 100 pF on-chip load and load current
.include $ROOT/benches/load_100p.inc
iload_dc vout 0 dc 10m

* rclose closes the loop, rforce drives fb_in from vforce once it is opened
rclose fb_tap fb_in 1m
rforce fb_force fb_in 1e12
vforce fb_force 0 dc 0.9 ac 1

.control
set num_threads=1
save vin vout gate xcore.ea_out xcore.inp

* record the gate at 10 mA, loop closed
alter iload_dc dc = 10m
op
let gate_10ma = v(gate)
set gate_10ma = "$&gate_10ma"

* record the gate at no load, loop closed
alter iload_dc dc = 0
op
let gate_0 = v(gate)
set gate_0 = "$&gate_0"
let supply = v(vin)
set supply = "$&supply"
let out_mid = supply/2
set out_mid = "$&out_mid"

* open the loop
alter rclose = 1e12
alter rforce = 1k

* The swing is read where the gain falls to half its mid-swing value, because ea's DC floor
* reaches near ground while the gate draws no current. Each end is searched for rather than
* swept, since every DC point here needs gmin stepping and costs a whole operating point.
* The gain comes from a 1 mHz AC point with ea driving the pass gate.
* Inputs are held as offsets from vref, because "$&" keeps six digits and one microvolt
* moves ea's output by up to 2 mV.

* bracket mid-supply within 8 mV of vref
* The bracket is centred on vref, since at no load (ff_hot) ea may sit at its top rail,
* far from balance.
set offset_a = -8e-3
set offset_b = 8e-3
alter vforce dc = 0.9 + ($offset_a)
op
let error = v(xcore.ea_out) - $out_mid
set error_a = "$&error"
alter vforce dc = 0.9 + ($offset_b)
op
let error = v(xcore.ea_out) - $out_mid
set error_b = "$&error"

* close in on mid-supply by regula falsi (Illinois), to 2 mV
set searches_done = 0
set kept = 0
set steps = 0
while $steps < 30
  let steps = $steps + 1
  set steps = "$&steps"
  let offset = (($offset_a)*($error_b) - ($offset_b)*($error_a))/(($error_b) - ($error_a))
  set offset_mid = "$&offset"
  alter vforce dc = 0.9 + ($offset_mid)
  op
  let error = v(xcore.ea_out) - $out_mid
  set error_mid = "$&error"
  if abs(error) < 2e-3
    let done = $searches_done + 1
    set searches_done = "$&done"
    break
  end
  if error*($error_b) > 0
    set offset_b = $offset_mid
    set error_b = $error_mid
    if $kept < 0
      let error = ($error_a)/2
      set error_a = "$&error"
    end
    set kept = -1
  else
    set offset_a = $offset_mid
    set error_a = $error_mid
    if $kept > 0
      let error = ($error_b)/2
      set error_b = "$&error"
    end
    set kept = 1
  end
end
echo "swing: mid-supply input found in $steps steps"

* take the mid-swing gain
ac lin 1 1m 1m
let gain = abs(v(xcore.ea_out)/v(xcore.inp))
set gain_mid = "$&gain"
let gain_half = gain/2
set gain_half = "$&gain_half"

* A window of 1.5 supplies over the mid-swing gain spans the whole swing, so the gain at
* either end lies far below half.
let half_window = 1.5*$supply/$gain_mid
set half_window = "$&half_window"

* find each end of the swing where the gain falls to half
foreach side -1 1

  * take the gain at the window's end
  let offset = $offset_mid + ($side)*$half_window
  set offset_b = "$&offset"
  alter vforce dc = 0.9 + ($offset_b)
  ac lin 1 1m 1m
  let gain = abs(v(xcore.ea_out)/v(xcore.inp))
  set gain_end = "$&gain"
  let error = ln(gain/$gain_half)
  set error_b = "$&error"
  set offset_a = $offset_mid
  let error = ln($gain_mid/$gain_half)
  set error_a = "$&error"

  * close in on half gain by regula falsi (Illinois) on its log, to 0.2 %
  set kept = 0
  set steps = 0
  while $steps < 30
    let steps = $steps + 1
    set steps = "$&steps"
    let offset = (($offset_a)*($error_b) - ($offset_b)*($error_a))/(($error_b) - ($error_a))
    set offset_end = "$&offset"
    alter vforce dc = 0.9 + ($offset_end)
    ac lin 1 1m 1m
    let error = ln(abs(v(xcore.ea_out)/v(xcore.inp))/$gain_half)
    set error_end = "$&error"
    if abs(error) < 2e-3
      let done = $searches_done + 1
    set searches_done = "$&done"
      break
    end
    if error*($error_b) > 0
      set offset_b = $offset_end
      set error_b = $error_end
      if $kept < 0
        let error = ($error_a)/2
        set error_a = "$&error"
      end
      set kept = -1
    else
      set offset_a = $offset_end
      set error_a = $error_end
      if $kept > 0
        let error = ($error_b)/2
        set error_b = "$&error"
      end
      set kept = 1
    end
  end

  * read ea's output at half gain
  op
  let level = v(xcore.ea_out)
  if $side < 0
    set gain_first = $gain_end
    set out_low = "$&level"
    echo "swing: low end found in $steps steps"
  else
    set gain_last = $gain_end
    set out_high = "$&level"
    echo "swing: high end found in $steps steps"
  end
end

* margins against the gate at 10 mA and at no load
let gate_low_margin_mv = 1000*($gate_10ma - $out_low)
let gate_high_margin_mv = 1000*($out_high - $gate_0)
echo "gate_10ma_v = $gate_10ma"
echo "gate_no_load_v = $gate_0"
echo "ea_gain_mid = $gain_mid"
echo "ea_gain_first = $gain_first"
echo "ea_gain_last = $gain_last"
echo "ea_low_v = $out_low"
echo "ea_high_v = $out_high"

* give the margins only when all three searches converged
if $searches_done = 3
  echo "gate_low_margin_mv = $&gate_low_margin_mv"
  echo "gate_high_margin_mv = $&gate_high_margin_mv"
else
  echo "swing: a search ended after 30 steps without converging, margins not given"
end
.endc

.end
