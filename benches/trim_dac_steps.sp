talon-rail trim DAC step sizes over all 32 codes

.include ../spice/trim_dac.spice

* rail, and both folding nodes held at their level in ea
vsupply vin 0 {vdd}
vfold_a fold_a 0 {vdd-0.15}
vfold_b fold_b 0 {vdd-0.15}

* bias diode of eight units, fed from the rail with ea's dac_bias current at tt (0.645 uA)
ifeed vin dac_bias dc 0.645u
xdiode1 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode2 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode3 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode4 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode5 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode6 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode7 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdiode8 dac_bias dac_bias 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim bits through the logic's source resistance
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k

xdut vin 0 dac_bias fold_a fold_b trim4 trim3 trim2 trim1 trim0 trim_dac

.control
set num_threads=1

* read the supply for the logic high
op
let high = v(vin)
set high = "$&high"
destroy

* step through the codes in order, bit 4 outermost, keeping the first output and the
* smallest step between neighbours
set code = 0
foreach bit4 0 1
  let level = $bit4 * $high
  alter vtrim4 dc = $&level
  foreach bit3 0 1
    let level = $bit3 * $high
    alter vtrim3 dc = $&level
    foreach bit2 0 1
      let level = $bit2 * $high
      alter vtrim2 dc = $&level
      foreach bit1 0 1
        let level = $bit1 * $high
        alter vtrim1 dc = $&level
        foreach bit0 0 1
          let level = $bit0 * $high
          alter vtrim0 dc = $&level
          op

          * current sunk from fold_a less that from fold_b
          let difference = i(vfold_b) - i(vfold_a)
          if $code eq 0
            set first = "$&difference"
          else
            let step = difference - ($previous)
            if $code eq 1
              set smallest = "$&step"
            end
            if step lt ($smallest)
              set smallest = "$&step"
            end
          end
          set previous = "$&difference"
          let code = $code + 1
          set code = "$&code"
          destroy
        end
      end
    end
  end
end

* smallest step against the mean step of the full range
let mean_step = (($previous) - ($first)) / 31
let min_step_lsb = ($smallest) / mean_step
let mean_step_na = 1e9 * mean_step
echo "codes = $code"
echo "mean_step_na = $&mean_step_na"
echo "min_step_lsb = $&min_step_lsb"
.endc

.end
