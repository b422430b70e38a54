# Keep-alive level after extraction

The schematic draws the fb_tap side of the input pair as one device of 18/2 um, and the layout as three fingers of 6/2 um. The narrower fingers are modelled differently, so the extracted cell sets the output 2 to 5 mV higher than the schematic (1.2257 V against 1.2223 V at tt and no load, keep_alive_level). An earlier pair with 15 um fingers on the vref side moved the same way for the same reason.

The band for the level is 1.21 to 1.25 V. Over eight seeds at every corner, at 0 and 100 uA of load, the extracted cell reads 1.2162 to 1.2340 V and the schematic 1.2116 to 1.2311 V, so the shift moves the level towards the middle of the band and no size was changed.
