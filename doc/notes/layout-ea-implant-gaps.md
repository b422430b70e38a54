# nsdm gaps between separate diffusions

Each call of mos_row draws nsdm 0.125 um around its own diffusion. Where two NMOS rows stand 0.4 um apart (the tail halves, the bias diode and sinks, and the mirror loads beside them), the implants are 0.15 um apart, and KLayout reports nsdm.1 (spacing at least 0.38 um). The same holds for psdm between the small PMOS bias devices.

draw_ea covers each such group with one nsdm or psdm box, so the gaps between the diffusions are implanted too. Keep a covering box in any cell that places separate diffusions of one type closer than 0.63 um.
