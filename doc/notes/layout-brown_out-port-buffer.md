# Port buffer of the brown-out detector

The brown-out flag bo drives the logic and the hysteresis switch inside the IP, and the port bo_out is a copy of it buffered from vin. The buffer is two inverters (pfet 1 um and nfet 0.5 um, then pfet 4 um and nfet 2 um, all 0.15 um long), drawn at the right end of the device column below the level of the coupling capacitor's centre. Its substrate tap is tied to the lower strip by a met1 line up the cell's right edge, and its well tap takes vin from the capacitor's top plate through a met4 strap. bo reaches the first gate on met2 from its met3 line, and bo_out rises on met2 straight to its pin.

| pin | edge | metal | centre (um from bo) |
|---|---|---|---|
| vref | top | met2 | -7.2 |
| ibias | top | met2 | -3.6 |
| bo | top | met2 | 0 |
| bo_out | top | met2 | 5.485 |

The cell grew from 85.35 to 90.15 um in width. DRC and LVS passed at the first run (`signoff run signoff/brown_out.toml --only drc,lvs`).
