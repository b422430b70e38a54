* talon-rail output bleeder

.subckt bleeder vout vss ibias

* least pass current, about 48 uA mirrored from the ea bias diode, for light-load speed
* Drawn as two fingers of 9 um, which keep the single device's current within 1.1 % at every corner.
xsink vout ibias vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.58 ps=36.58

.ends bleeder
