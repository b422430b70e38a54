# Mirror load of the keep-alive OTA

The first keep-alive loaded its input pair with a pfet_01v8 mirror of 2/8 um. At ss_cold the keep_alive_level bench (schematic) gave 1.479 V instead of about 1.23 V. The operating point showed the load diode at 1.3 V of source-gate voltage, the diode node and the pass gate both at 0.2 V, and the tail in triode, so the pass device was fully on and the loop sat in a second, stable state.

The long pfet_01v8 bins have a high threshold: a diode of 2/8 um needs 1.31 V at 0.5 uA and -20 C on the ss corner, and even 8/1 um needs 1.08 V. At a 1.35 V or 1.5 V supply that leaves the pair's drain below its source.

The load is now a pfet_01v8_lvt mirror of 8/4 um a side, whose diode needs 0.70 V at ss_cold and 0.36 V at ff_hot. The OTA then works at every corner and at a 1.35 V supply, and the level is set by the pair's ratio (keep-alive-level-centre.md).
