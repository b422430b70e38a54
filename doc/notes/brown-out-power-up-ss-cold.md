# Brown-out flag late on a fast power-up without bias

At ss_cold, power_on with vref and ibias rising only after vin (late_bias = 1) gave a false ready: ready was high from 6.7 us, when vin passed 1.0 V, with no strobe before it. With neither vref nor the bias present, the comparator has no tail current and the NMOS stack that pulls bo low is off, so only the two long pull-ups (pfet 0.42/20, gated by vref and by ibias) can raise bo. At -20 C and a slow process they pass a few nanoamperes only from about 1.05 V, too little to charge bo at 0.15 V/us, and bo reached the logic's 0.75 V threshold only at 1.17 V. The logic model holds state from 0.9 V, so between 0.9 and 1.17 V it kept its adverse power-up state with ready high. The other corners and the case with the bias present passed.

Two changes were tried. A second sink on good, gated by node_o, was meant to hold good low without bias, but its 10 um2 gate held node_o near 0.4 V on the ramp, and at ss_cold bo_low_supply fell to 0, because with the bias present at a supply too low for the load diode the gain device then drove good high. It was removed. The fix is a 0.5 pF MIM capacitor from vin to bo. Against the 30 fF on bo it holds bo at 0.94 of vin on a 10 us ramp, so bo crosses 0.75 V at 0.80 V, before the logic holds state, and the reset reaches sar_cal as vin crosses 0.9 V. On the 2 mV/us ramps of bo_threshold the pull-ups alone hold bo, as before. The thresholds moved by under 0.5 mV and the delay at 1 V/us grew from 0.38 to 0.41 us at ss_hot (`signoff sim` runs of bo_threshold, bo_delay and power_on on 2026-12-25).
