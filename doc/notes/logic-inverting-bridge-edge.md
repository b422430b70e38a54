# Instant edges from an inverting bridge

The calibrate bench printed a supply current peak (inrush_ma) of 9.8 mA at tt and 7.3 to 11.3 mA over the corners when cal fell. The samples written for the datasheet's start-up plot showed that the peak lasted well under a nanosecond and carried about 0.1 pC, while the supply current as the pass gate climbed to its regulating level peaked near 1.15 mA. v(xdut.cal) fell from 1.8 V to 0 in under 0.1 ps. A scratch deck showed the cause: ngspice's dac_bridge ramps its output over t_rise and t_fall only when out_high lies above out_low. The bridges that returned cal and trim4 had out_low at the supply and out_high at 0 V (so that the operating point is the reset state, see logic-bridge-initial-state.md), and they switched in 18 fs.

cal and trim4 now pass through d_inverter gates in the event domain and leave through the ordinary bridge with 2 ns edges. The operating point is still solved with cal high and code 16. In the `signoff sim signoff/talon_rail.toml calibrate --corner tt` run of 2026-12-25 every printed figure of the eleven runs was unchanged except inrush_ma, which now reads 1.15 mA at tt.
