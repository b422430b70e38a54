# First DRC of the keep-alive layout

The keep-alive was redrawn for the stepped release (keep-alive-gate-release.md). The first `signoff run signoff/keep_alive.toml --only drc,lvs` of the new layout matched LVS and reported three kinds of DRC error:

- nsdm.1, nsdm spacing under 0.38 um, between the two diffusions of the input pair and between xok_bias and xok_ref. One nsdm box now covers the whole NMOS row.
- psdm.1, psdm spacing under 0.38 um, between the long pull-ups xweak_ref and xweak_bias. One psdm box now covers the mirror and the long pull-ups.
- met3.6 (KLayout m3.6), met3 area under 0.24 um2, at the via2 and via3 that reach the run capacitor's top plate. A 0.5 um met3 square is now drawn there, 1.45 um clear of capm.

The next run passed DRC and LVS.

Before the fault patch was regenerated, vout reached Cc's bottom plate at its right edge and comp reached its top plate near its upper edge, so a smaller Cc would have left both unconnected and the planted fault would have failed LVS instead of the phase-margin row. Both plates are now reached near their lower left corner, which holds for any size of Cc.
