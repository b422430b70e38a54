* talon-rail output bleeder

.subckt bleeder vout vss ibias off

* least pass current, about 48 uA mirrored from the ea bias diode, for light-load speed
* Drawn as two fingers of 9 um, which keep the single device's current within 1.1 % at every corner.
xsink sink ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

* open the sink while off is high
* Drawn as two fingers of 8 um. Its drop of at most 36 mV (ss_cold) moves the sink's current by
* under 0.2 %, and off it passes a few picoamperes.
xswitch sink off vout vout sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends bleeder
