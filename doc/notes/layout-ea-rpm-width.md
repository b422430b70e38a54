# rpm width around a narrow resistor

The first ea layout failed KLayout's rpm.1a (rpm at least 1.27 um wide) on Rdeg, Rcp and Rcn, which are res_high_po of w = 0.35 um. res_high_po in layout/draw.py drew rpm 0.2 um beyond the poly on each side, which is 0.75 um wide for these segments. The Rz segment of rzcz is 1.41 um wide, so it never showed the rule.

res_high_po now widens rpm to 1.27 um when the segment is narrower than that. Segments placed side by side at a 1 um pitch share one merged rpm, which passes rpm.2 (0.84 um spacing). Both pass_device.gds and rzcz.gds come out identical to the ones built before the change (XOR area 0).
