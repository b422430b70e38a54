# Bleeder turned on after the keep-alive stops

With the bleeder following cal, its 48 uA landed on the keep-alive at the close, while the keep-alive still held the output at its lower level and the main loop was still coming in from below. In a `signoff sim` calibrate run at tt and 100 uA on the schematic the output stepped down 22 mV within 0.1 us at the close, to 1.148 V. The same run with the bleeder held off moved it by 2 mV.

sar_cal now has an output bleed_off, which is high while the loop is open and falls 26 cycles after the close, once the main loop regulates. ldo_core passes it to the bleeder's switch. The least output through the calibration at 100 uA was then 1.171 to 1.175 V over the four corners in `signoff sim` runs on the extracted top.
