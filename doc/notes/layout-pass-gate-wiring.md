# Gate wiring of the drawn pass device

The drawn pass device adds 192 fF of wiring capacitance to its gate (137 fF to vin, 50 fF to vout and 6 fF to the substrate, Magic's extraction with parasitics "c"), where the schematic had estimated 20 fF. With the extracted netlist in place of the schematic, the cz_ratio bench at ff_hot reads a no-load gate capacitance of 2.103 pF instead of 1.911 pF, and cz_over_cg falls from 10.27 to 9.33 with the rzcz schematic's 19.63 pF. The row asks for at least 10.

About 100 fF of it is the fringe between each poly finger and the li and met1 columns on both of its sides, over 250 fingers of 10 um, and it is split evenly between vin and vout. Most of the remaining 90 fF to vin comes from the four poly, li and met1 gate bars, which lie over the vin-tied nwell, and from the met1 trunk that joins them. Keeping the vin met2 off the two inner bars saved 5 fF. The bars cannot go, because the gate is strapped at both ends of every finger.

Nothing in the pass device was changed for this. With the drawn pass device, the row needs Cz of at least 21.0 pF at ff_hot, which is more than the 20.7 pF of the enlarged rzcz units in layout-rzcz-cz-low-corner.md.

The gate bars are now joined by a met1 trunk at each end of the rows, so no bar is fed from one end only. The drawn cell's whole wiring capacitance went from 864.6 to 869.3 fF (`signoff run signoff/pass_device.toml`), and the ten schematic groups are drawn as 250 fingers of 10 um in two rows of 125, which LVS merges into one device.

The pass device has since been redrawn as 50 fingers of 50 um (layout-pass-device-wide-fingers.md), so the figures above describe the earlier cell.
