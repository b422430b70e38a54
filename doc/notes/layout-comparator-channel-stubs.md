# Stubs of one net that land side by side

The first drawing of the comparator placed an NMOS row over a p-tap and a PMOS row under an n-tap, with the signal nets on horizontal met3 tracks between them. Every terminal reaches its track by a vertical met2 stub with a via2 at the track, as it still does in the mirrored drawing of layout-comparator-symmetry.md.

The first drawing failed DRC in `signoff run signoff/comparator.toml` with 12 KLayout via2.1a_b errors (via2 longer than 0.2 um), 9 m2.2 and 20 m3.2 errors, and 19 met2.2 and 40 met3.2 errors in Magic. Two kinds of overlap caused them.

- An NMOS stub and a PMOS stub of the same net landed within 0.05 um of each other (clk_p at 2.695 and 2.74 um, hold_n at 20.475 and 20.52 um), so their via2 cuts merged into one longer cut. Stubs 0.5 um apart left 0.13 um between their met2 pads.
- The via2 met3 pads (0.37 um tall) stood 0.035 um above and below the 0.3 um tracks, which left narrow notches between neighbouring pads of one net.

A stub that lands within 0.75 um of another stub of its net now joins it on met2 at the track, and the tracks are 0.37 um tall. The script also checks every pair of met2 shapes of different nets for 0.14 um before it returns. Both decks then passed, and LVS matched.
