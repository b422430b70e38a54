# Cz at the low capacitance corner

Four cap_mim_m3_1 units of 50 x 55 um give 22.1 pF at tt but only 19.6 pF at ff_hot, because the kit's low capacitance corner sets the MIM to 1.778 fF/um2, 11 % below typical. The rzcz cell's own row (Cz seen from the gate at 100 kHz, at least 20 pF) therefore fails at ff_hot on the schematic.

The extracted netlist reads 20.59 pF at ff_hot and passes, but almost all of the 0.97 pF it adds is not real. Magic's extraction keeps capm out of the metal stack, so it counts the met4 top plate over capm as met4 to met3 overlap (about 0.088 fF/um2) in parallel with the device. A 20 x 25 um probe unit read 42.7 fF between its plates with met4 over the whole of capm, and 5.6 fF with met4 on a 2 um strip only. In silicon the capm electrode lies between the two metals and is tied to met4, so that coupling is absent and the drawn cell gives about 19.65 pF at ff_hot.

The fix is more MIM area. The units are now 50 x 66 um (spice/rzcz.spice, and the same size at the top of draw_rzcz in layout/draw.py), chosen with the loop rows in doc/loop_sizing.md. They give 23.5 pF at ff_hot on the schematic (cz_ratio bench), so the row holds without the overlap term, and the extraction reads 24.7 pF there (`signoff run signoff/rzcz.toml`). Read every extracted Cz as about 1 pF high for this reason.
