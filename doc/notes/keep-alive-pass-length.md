# Pass device channel length

The first keep-alive pass device was a pfet_01v8 of 20/0.5 um. With its gate at 0.3 V, a DC check at ss_cold gave 28 uA at a 1.5 V supply and 1.23 V out, and 2.1 uA at 1.35 V with 1.17 V out, against the 150 uA and 115 uA that the keep-alive must source there.

The threshold of pfet_01v8 falls steeply towards the shortest channel. With the gate at 0.2 V, 10/0.15 um carries 243 uA and 93 uA in those two cases, while 10/0.25 um carries only 106 uA and 28 uA.

The pass device is now 24/0.15 um. With the gate at the OTA's lowest level, the keep_alive_drive bench on the extracted cell gives 576 uA at ss_cold and 1.5 V, and 221 uA at 1.35 V with 1.17 V out. At 1.35 V and 100 uA of load the output holds 1.17 V at ss_cold (schematic).
