# Short met2 stubs between two vias

In mid_ref, cal_n is lifted from the first inverter's output to its met3 track by a via1 at 4.6 um and a via2 at 5.0 um, joined by a met2 stub 0.26 um wide. The first `signoff run signoff/mid_ref.toml` failed DRC with 2 KLayout m2.2 and 10 Magic met2.2 errors (met2 spacing below 0.14 um) around (12.6, 4.8). The via pads are wider than the stub (0.32 and 0.37 um), so the two pads and the stub left notches narrower than 0.14 um on both sides.

Every stub that joins two vias less than about 0.6 um apart is now drawn as wide as the larger pad (0.37 um). The next run passed both decks.
