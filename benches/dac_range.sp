talon-rail trim DAC range against ea offset

.include ../spice/ea.spice
.include ../spice/trim_dac.spice
.include ../spice/cal_switches.spice

* supply and bias
vsupply vin 0 {vdd}
ibias vin ibias dc 2u

* reference on inn, inp swept around it
vref vref_source 0 0.9
rref vref_source vref 1k
vdiff inp_source vref_source dc 0
rinp inp_source inp 1k

* calibration held high
vcal cal_source 0 {vdd}
rcal cal_source cal 1k

* trim code 16 to start
vtrim4 trim4_source 0 {vdd}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k

* amplifier, DAC and the isolation switch on ea_out during calibration
* The blocks are placed one by one, not as ldo_core, because this bench solves operating
* points only, where the capacitance-only extraction of the top's wiring changes nothing, and
* the whole core's operating points cost twice the CPU (doc/notes/dac-range-leaves.md). The
* pass device, Rz-Cz, mid_ref and the comparator draw no current from ea_out or the folding
* nodes, so they are left out: each operating point then solves 186 devices instead of 292.
xea vin 0 inp vref ea_out ibias fold_a fold_b dac_bias vout ea
xdac vin 0 dac_bias fold_a fold_b trim4 trim3 trim2 trim1 trim0 trim_dac
xswitches vin 0 cal mux_out fb_in vref ea_out gate cal_switches

* output side, off while the gate is pulled up
rload vout 0 1.2k
rfb vout fb_in 20k

.control
* read the supply to set the calibration level and the logic high
op
let level = v(vin) / 2
set level = "$&level"
let high = v(vin)
set high = "$&high"
set offsets = ( )
set bracketed = 1

* The amplifier's gain makes a fine DC sweep converge point by point through gmin stepping,
* so the crossing at each code is searched for on operating points instead.
foreach code 16 0 31
  echo "searching code $code"
  if $code ge 16
    alter vtrim4 dc = $high
  else
    alter vtrim4 dc = 0
  end
  if $code eq 31
    alter vtrim3 dc = $high
    alter vtrim2 dc = $high
    alter vtrim1 dc = $high
    alter vtrim0 dc = $high
  else
    alter vtrim3 dc = 0
    alter vtrim2 dc = 0
    alter vtrim1 dc = 0
    alter vtrim0 dc = 0
  end

  * check that the crossing lies within +-60 mV
  set low = -60e-3
  set upper = 60e-3
  alter vdiff dc = $low
  op
  let error = v(ea_out) - $level
  set error_low = "$&error"
  if error gt 0
    set bracketed = 0
  end
  alter vdiff dc = $upper
  op
  let error = v(ea_out) - $level
  set error_upper = "$&error"
  if error lt 0
    set bracketed = 0
  end

  * close in by regula falsi (Illinois) until ea_out is within 0.5 mV of the level
  * At the lowest gain (about 400) that leaves the crossing within about 1 uV.
  set kept = 0
  set step = 0
  set middle = 0
  while $step lt 40
    let step = $step + 1
    set step = "$&step"
    let middle = ($low * $error_upper - $upper * $error_low) / ($error_upper - $error_low)
    set middle = "$&middle"
    alter vdiff dc = $middle
    op
    let error = v(ea_out) - $level
    set error_middle = "$&error"
    if abs(error) lt 0.5e-3
      break
    end
    if error gt 0
      set upper = $middle
      set error_upper = $error_middle
      if $kept lt 0
        let error = $error_low / 2
        set error_low = "$&error"
      end
      set kept = -1
    else
      set low = $middle
      set error_low = $error_middle
      if $kept gt 0
        let error = $error_upper / 2
        set error_upper = "$&error"
      end
      set kept = 1
    end
    destroy
  end
  echo "code $code: crossing found in $step steps"
  if $step ge 40
    set bracketed = 0
  end
  set offsets = ( $offsets $middle )
end

* figures in mV at the input
let offset_mv = 1000 * $offsets[1]
let range_mv = 1000 * ($offsets[2] - $offsets[3])
let lsb_mv = range_mv / 31
* The signed share keeps the offset's sign, so its sigma over the samples is the offset's
* own. Four thirds of it, taken as mean +- 3 sigma, bounds 4/3 of the mean +- 4 sigma.
let offset_share_signed = offset_mv / (range_mv / 2)
let offset_share = abs(offset_share_signed)
let offset_share_scaled = 4 / 3 * offset_share_signed
if $bracketed eq 1
  echo "offset_mv = $&offset_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "range_mv = $&range_mv"
  echo "offset_share = $&offset_share"
  echo "offset_share_signed = $&offset_share_signed"
  echo "offset_share_scaled = $&offset_share_scaled"
else
  echo "error: a crossing lies outside the +-60 mV search, or its search did not converge"
end
.endc

.end
