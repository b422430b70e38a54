# DAC range bench on the leaves

## What was tried

The dac_range bench places ea, trim_dac, cal_switches, pass_device, rzcz, mid_ref and the comparator one by one, with ea's inp driven apart from the mux. Once ldo_core was drawn as the top cell, the bench was rewritten to hold the extracted ldo_core instead, with inp forced by a source on the labelled net and each crossing read back as v(inp) - v(vref).

## What it cost

A `signoff sim` run of both decks at tt without mismatch on 2026-12-25 printed the same figures (offset -0.20874 against -0.20872 mV, range 24.657 against 24.656 mV), but the deck on ldo_core took 54 s of user CPU against 26 s. Every operating point of the whole core, the divider, bleeder and brown-out detector included, needs gmin stepping. The row runs 32 samples, so the whole core would have added about 15 minutes of CPU to CI.

## Why the leaves serve

The extraction is capacitance only, and the bench solves operating points only, so the top's wiring cannot move its figure. Each leaf is still simulated from its own extraction, with the same devices as in the top. The bench therefore stays on the leaves. A seed draws the leaves' mismatch in another order than in the whole circuit, as it did before the top was drawn, so the bench's samples are not the calibrate bench's samples.

## Fewer leaves

Once the rows took 24 samples a corner instead of 8, the bench's 32 runs became 96. The pass device, Rz-Cz, mid_ref and the comparator draw no DC current from ea_out or the folding nodes while cal is high, so the bench now places only ea, trim_dac and cal_switches, 186 devices instead of 292. A `signoff sim` run at tt with 24 samples printed the same figures to 1e-4 mV (offset 13.1446 mV at sample 20 with both decks) in 130 s of user CPU against 219 s.
