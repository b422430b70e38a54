# Cf in the extracted ea

The extracted ea has 22.2 fF from fold_b to vout beside the 512 fF of Cf (cap_mim_m3_1 of 16 x 16 um), so Cf reads 4.3 % high in every bench that simulates the layout. Almost all of it is the overlap of the met4 top plate on the met3 bottom plate, about 0.088 fF/um2 over 15.6 x 15.6 um. Magic counts that overlap as wiring, as layout-rzcz-cz-low-corner.md explains for Cz. In silicon the capm electrode lies between the two metals and takes its place.

Nothing was changed for this. When you compare the loop figures of the extracted core with the schematic's, note that Cf is about 22 fF too large in the extraction.
