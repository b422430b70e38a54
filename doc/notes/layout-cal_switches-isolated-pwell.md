# Isolated p-well pockets of the calibration switches

The three lvt NMOS switches of cal_switches (xfb_n, xref_n and xiso_n) have their bodies on signal nets (DR3), so each is drawn in a p-well pocket of its own. One deep n-well (64/18) lies under all three pockets, and an n-well ring tied to vin surrounds them, with n-well strips between the pockets. Each pocket holds its device and a p-tap column 0.4 um to the left of the device's diffusion, strapped on met1 to the column that carries the body net.

## How Magic extracts a pocket

Magic has no drawn p-well layer. Its GDS reading (the cifinput section of sky130A.tech) makes p-well only under tap and diffusion outside n-well, grows it by 0.13 um and closes gaps under 0.84 um. Over deep n-well that p-well is not the substrate, so it becomes a net of its own. A pocket is therefore one net only if its tap and the device's diffusion lie within about 1.1 um of each other. Further apart, the device's body becomes a separate, floating net, although the silicon has one well.

A one-device probe (one nfet_01v8_lvt of 1/0.35 in a pocket, `signoff extract` on a scratch configuration) extracted the device with its body on the pocket's labelled net and passed DRC in both decks, before the cell was drawn.

## Rules that shape the cell

| rule | value | deck |
|---|---|---|
| deep n-well width and spacing | 3.0 um, 6.3 um | both (KLayout dnwell.1, dnwell.2) |
| n-well ring over the deep n-well's edge | 0.4 um outside, 1.03 um inside | Magic nwell.5a; KLayout nwell.6 checks the inside only |
| any other n-well to the deep n-well | 4.5 um | Magic nwell.7 only |
| n-well to n-well | 1.27 um | both |
| every n-well holds a metal-connected n-tap | | Magic nwell.4 |
| n-diffusion in a pocket within 15 um of a p-tap in that pocket | | Magic LU.2.1 |
| p+ diffusion never straddles the deep n-well's edge | | Magic dnwell.5 |

The 4.5 um rule sets the cell's floorplan. The PMOS switches sit in n-wells tied to inp, vref and gate, so they stand in a row 4.5 um above the deep n-well, and the met1 tracks that join the two rows run in that gap. The buffers and the pull-up share the ring's n-well on vin, which is allowed to touch the deep n-well, so they stand beside it.
