# Comparator current while idle

After calibration the logic holds cmp_clk low, so the comparator's tail is off and its reset devices hold both latch sides at vin. No branch then has a DC path from vin to vss. A transient of the comparator alone (ngspice 45 with the kit's models, inputs at 1.3 and 0.9 V, clock low after one strobe, supply current averaged from 1.0 to 1.5 us) read 1.6 nA at tt, 27 C and 1.8 V, and 351 nA at ff, 85 C and 1.95 V.

At ff and 85 C the current is subthreshold leakage of the minimum-length logic devices that sit with a full supply across them: 130 nA in the second clock inverter (4/0.15 and 2/0.15), 152 nA in the two select inverters and 68 nA in the NOR latch. The input pair and tail leak under 0.2 nA. Nothing was removed, because the idle state already cuts every static path. Cutting the leakage too would need a supply switch driven by cal, which is a new port and a device in series with every decision, for 0.3 % of the quiescent budget at ff_hot and none at tt.
