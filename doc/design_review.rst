Design review
=============

The plan was read against the specification by readers who had no part in it. Each of them worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported only the faults they could show. The table keeps each failing case, its severity, the fix taken into the design, and the row, bench or run that covers it. The rows named here are in ``signoff/talon_rail.toml``, and a row that is not yet met is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a zero near 360 kHz, Cz of 40 pF and gm_ea near 0.25 mS, the crossover at 1 mA lands above the Rz pole and leaves 12 to 33 degrees of phase margin. Only 0 and 10 mA had been estimated.
     - serious
     - Stability is budgeted at all four loads. Cz of ten times the no-load gate capacitance is only a floor. A bleeder raises the pass device's least current, and Cz, Rz and gm_ea are chosen together with the load-step rows.
     - ``phase_margin`` at 0, 0.1, 1 and 10 mA; ``load_step_undershoot`` and ``load_step_overshoot``; own row ``cz_over_gate_cap`` at every corner
   * - DR2
     - Plain voltage injection between fb_tap and fb_in misreads the tap's pole (19 to 21 kOhm against the mux and input gate), which can take 6 to 27 degrees at 10 mA.
     - serious
     - The loop bench uses Tian's double injection at that break with both sides loaded, and prints the crossover frequency beside the phase margin.
     - ``loop`` bench; own row ``mux_on_resistance``
   * - DR3
     - The mux must pass 0.9 V from a 1.5 V drive at ss_cold, where an nfet_01v8 with its body at vss and a pfet_01v8 with its well at vin are both off.
     - serious
     - The mux's NMOS is an nfet_01v8_lvt with its body tied to its source in an isolated p-well, in parallel with a pfet_01v8 whose well is tied to its source. The isolation switch is built the same way.
     - own row ``mux_on_resistance`` at ss_cold; ``phase_margin`` and load-step rows at ss_cold
   * - DR4
     - The pass device had been sized at ss_hot, but ss_cold is its weakest corner (7.4 against 20.9 uA/um at a 0.4 V gate). The PMOS side of the amplifier also runs short of gate drive there.
     - serious
     - The pass device is sized at ss_cold for 10 mA at 0.3 V dropout with its gate at least 0.1 V above the amplifier's lowest output. Headroom is checked for the PMOS side as well as the tail.
     - ``load_regulation`` at ss_cold; own rows ``gate_low_margin``, ``tail_headroom`` and ``cascode_headroom``
   * - DR5
     - At ff_hot and no load the pass gate must sit close to vin, beyond the amplifier's top swing. The plan put this gate about 0.4 V below vin from a threshold of 0.71 V, but a pfet_01v8 at L = 0.15 um leaks far more at 0.75 V of drain bias, and the swing bench puts the gate at 1.77 V from 1.95 V, 138 mV above the amplifier's highest useful output.
     - serious
     - The case holds. The bleeder alone cannot move the gate enough (12 and 24 um widths gave -160 and -120 mV), so the row stays open in ``signoff/pending`` while the pass device's length and the amplifier's swing are reworked.
     - own row ``gate_high_margin`` at ff_hot
   * - DR6
     - The quiescent-current run at no load would divide by zero in a load of 1.2 V / iload.
     - moderate
     - The calibrate bench's load resistor is 1.2 V / max(iload, 1 fA), so at no load it draws 1 fA and is in effect left out.
     - ``quiescent_current`` at tt
   * - DR7
     - Comparing the model on nominal runs alone cannot catch a wrong model, because the error after calibration is then only 0.3 to 1 mV.
     - serious
     - The model is compared seed by seed on four mismatch seeds at every corner, on the signed error and the chosen code, with ldo_core instantiated first so a seed draws the same devices in every deck. The model bench fails when ldo_core held at the circuit's code differs from the whole circuit by more than 0.3 mV (at most 0.007 mV in the whole run). A planted patch that makes the model's replay keep a bit on the wrong side (``tests/faults/model_keeps_bit_on_high.patch``) is applied to a copy by ``tests/test_model.py``, and the known-offset test then gives another code.
     - ``model_agreement`` at four seeds at every corner; own row ``model_code_agreement`` at the same seeds, met once the replay read ea's settling between strobes from a transient block run (doc/notes/model-settling-limited-decisions.md); ``test_sign_fault_is_caught_by_the_known_offset``
   * - DR8
     - Raising only the tail does not raise the amplifier's slew current, and a larger tail also raises gm_ea, which shrinks the LSB and costs phase margin at 1 mA.
     - moderate
     - The tail and the folding sources move together, the DAC's unit current is a fixed fraction of the tail, and gm_ea is set apart from the tail current.
     - ``ea_bias`` bench printing the peak output current into the real gate load; own rows ``dac_range`` and ``dac_range_sigma``
   * - DR33
     - The sigma row took \|offset\|, which reads 0.6 of the true sigma; the DAC covered 2.4 sigma.
     - serious
     - Two 1/2 um feed fingers double the LSB.
     - own rows ``dac_range_sigma`` and ``dac_range_four_sigma``, 24 samples
   * - DR9
     - The CPU budget of CI was short, and at 90 s a whole-circuit run CI would take 60 to 85 minutes on 2 cores.
     - moderate
     - The calibrate run ends at 33 us and averages over 28 to 33 us. ready rises at 24.5 us, and in every calibrate run of the whole run of 2026-12-25 the output and the supply current averaged over 28 to 33 us lay within 0.1 uV and 2 nA of their averages over 40 to 45 us. Each whole-circuit run is held near 25 s of CPU.
     - the whole CI run, timed
   * - DR10
     - ready rose at the close of calibration, 10 us before the output reached its band, so a core leaving reset on ready would start at 0 V.
     - moderate
     - ready rises 20 cycles after cal falls, 23.5 us after en.
     - own row ``vout_at_ready`` at every corner; the logic bench checks the count

Second reading
--------------

A second reading of the plan found three more cases. Each held for the plan as written, and each is now covered.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - A code found at -20 C is held while the chip warms to 85 C. With an undegenerated input pair the LSB follows Id/gm, so a four-sigma correction grows by about 1.3 times and leaves about 4.4 mV at vout on top of the budgeted 4.6 mV. Every bench calibrated and measured at one temperature.
     - serious
     - The input pair is degenerated by a resistor between the two tail halves, so gm_ea and the LSB follow a resistor more than Id/gm. Drift is part of the error budget.
     - own rows ``trim_drift_cold_to_hot`` (code found at ss_cold, held at 85 C) and ``trim_drift_hot_to_cold`` (found at ss_hot, held at -20 C), 16 mismatch samples each
   * - DR12
     - sar_cal is reset only by en low. A power-up with en already high, or a supply loss with en held high, can start the registers in the finished state with a random code and a false ready.
     - serious
     - The brown-out flag resets sar_cal as en low does, while vin is below its threshold and during a power-up, and the release passes through the same synchroniser. Before the detector was built, the rule was that en must be held low until vin is within range.
     - the logic bench's reset test (en falling and bo rising at every cycle of the sequence); own rows ``power_on_false_ready``, ``dip_rerun`` and the brown-out rows (DR21, DR22)
   * - DR13
     - The quiescent-current row took only the analog current, because the logic runs as a d_cosim that draws nothing from vin, and the budget had no line for it.
     - moderate
     - The logic's supply current at 1.8 V with the clock running and the state idle is taken from the routed netlist's power report, and a goal adds it to the quiescent current.
     - own row ``logic_supply_current`` (stretch, measured) and the goal ``quiescent_with_logic_ua`` of at most 120 uA

Review of the first cut and of the layout plan
----------------------------------------------

The whole run of the first cut, a reading of its waveforms, and a reading of the layout and extraction plan found six more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - Four rows sat within 2 % of their limits on the schematic (phase margin 41.9 degrees at ss_cold and 1 mA, Cz over Cg 10.17 at ff_hot, undershoot 248.6 mV at ss_hot) and the overshoot was missed (264.9 mV at ff_hot). Layout wiring moves all of them the wrong way. The overshoot is slew-limited, because the gate must rise 0.35 V on 8.5 uA of ea current, most of which charges Cz through Rz.
     - serious
     - A MIM capacitor Cf (0.5 pF) from vout into ea's folding node fold_b adds gate drive only while vout moves fast and draws no quiescent current. Rdeg, Rz and Cz were sized again with it (``doc/loop_sizing.md``, section "Lead capacitor"). Cf is a second path from vout, so the loop bench breaks the loop between the calibration switch's output and the pass gate, where every path crosses, and reads it by double injection there.
     - ``loop`` and ``loadstep`` at every corner, at the crossings of ``make crossings`` (``doc/corners.md``), and on the extracted core in CI
   * - DR15
     - When cal falls, ea's output sits near its low rail, so the pass gate is pulled far below its regulating level and the supply current peaks for about 130 ns.
     - moderate
     - The peak is measured at every corner and given in the datasheet. The first figures (7.3 to 11.3 mA) were a sub-nanosecond spike from bridges that returned cal with an instant edge. With cal on a bridge with 2 ns edges the peak reads 1.12 to 1.26 mA at 1 mA load (doc/notes/logic-inverting-bridge-edge.md).
     - ``calibrate`` prints ``inrush_ma``, the measured stretch row ``inrush_current``
   * - DR16
     - ea_bias read @m values of ea's devices, which are renumbered and split into fingers once ea is simulated from its extraction, so its headroom rows would lose their runs.
     - moderate
     - ea_bias measures from labelled nets of the drawn ea, replica devices in the bench, and port currents through 0 V sources.
     - ``tail_headroom``, ``cascode_headroom`` and ``ea_slew_current`` on the extracted ea
   * - DR17
     - The Rz fault patched ``spice/rzcz.spice``. Once rzcz is drawn, every bench simulates its extraction, which the patch does not touch, so the fault would no longer be caught.
     - serious
     - Circuit faults go into cells that stay schematic. The new circuit fault ties the feedback mux's lvt NMOS body to vss (the case of DR3), and the Rz fault moved into the layout.
     - the faults check: ``mux_body_to_vss`` fails ``mux_on_resistance``, and ``divider_dummy_in_string`` (a divider dummy wired into the string, so beta reads 0.8) fails ``model_output_error``
   * - DR18
     - The kit's KLayout device generators import gdsfactory, which is not installed, so a layout built on them stops at its first transistor.
     - moderate
     - ``layout/draw.py`` draws every device kind from its layers. The nfet, pfet and MIM kinds were extracted on one-device cells with ``signoff extract`` before their arrays were drawn, and every kind, the lvt nfet and res_high_po too, is matched by LVS in the cell that holds it.
     - ``drc`` and ``lvs`` of each drawn cell in its own configuration
   * - DR19
     - A layout fault that places the input pair as A A B B changes no net, size or simulated figure, so LVS matches and no row moves.
     - moderate
     - The layout fault is a slip in the links between Rz's three segments, which leaves Rz a third of its length. LVS refuses it, because resistor sizes must agree within 1 %.
     - the faults check of ``signoff/rzcz.toml``: ``rz_segment_link`` is caught by ``lvs``
   * - DR20
     - The model's finite-gain term vref / A, with A the loop's DC gain, is 0.04 to 0.09 mV, while the error that calibration leaves is the input that moves ea from the comparator's trip level to the regulated gate level, about 0.5 mV at 1 mA at ff_hot. With 1 mV allowed for a decision near balance, most of the 2 mV agreement would be spent.
     - moderate
     - The model reads ea's input offset at the gate level of the held-code ldo_core run, from operating points of the same ea at that code. It replays the search on ea's output at each strobe against the comparator's measured trip level, and where a strobe lies within the comparator's resolution of that level it gives both codes. The model bench prints both offsets (``offset_at_gate_uv`` and ``offset_at_trip_uv``), whose difference is the term that a gain term would have stood in for.
     - ``model_agreement`` at four seeds at every corner (met, 0.145 mV worst, whole run of 2026-12-25). In that run ea's offset at the gate level exceeds its offset at the trip level by up to 1.93 mV at ff_hot (sample 1, 2406 against 475 uV), 2.6 mV at the output, so the term is larger than the plan's estimate and is read, not estimated.

Review of the brown-out flag and of the drawn core
--------------------------------------------------

The plan for the brown-out flag, the power-up and the drawing of the remaining leaves was read in the same way and gave six more cases. DR21, DR22 and DR26 are covered by the brown-out detector and its benches, and DR23 to DR25 by the drawn leaves and the drawn top cell, ldo_core, which every bench that holds the core now simulates from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - On a soft start slower than about 10 mV/us the whole search runs with vin at the release level. With a release level allowed down to 1.37 V, ea's vcp at ss_cold falls to about 0.02 V and its sink leaves saturation, so the code would be found on an amplifier biased unlike the one that regulates at 1.5 to 1.95 V. A 10 us power-on ramp reaches 1.8 V before the first strobe and never shows it.
     - serious
     - The release level is held between 1.45 and 1.49 V (1.467 to 1.474 V over the four corners and 8 seeds in ``signoff sim`` runs of bo_threshold). ea's bias, mid_ref, the comparator and the logic run the search with vin held at 1.45 V.
     - own rows ``supply_drift`` and ``supply_drift_ready`` at every corner with 8 seeds (1.445 mV worst at ss_cold in a ``signoff sim`` run); ``tail_headroom_release`` and ``cascode_headroom_release`` at ss_cold and 1.45 V (119.1 and 103.5 mV in the same run)
   * - DR22
     - The power_on bench passes whatever the detector does. Icarus starts at x and sees no reset edge, the bridges drive the logic's outputs at a fixed {vdd} from t = 0, and ibias and vref are full from t = 0. A detector whose flag stays low until 1.2 V still passes ready_before_cal, which is the false ready of DR12.
     - serious
     - The cosimulation wrapper senses vin and, below 0.9 V, loads the adverse state (ready high, cal low, a seeded trim code of 25) that only a reset clears. Each logic output reaches ldo_core through two inverters of kit devices supplied from vin. power_on has a second case in which vref and ibias rise from 12 to 15 us, after vin has reached its level at 10 us, and the detector's output stage holds the flag high while either is absent. A 0.5 pF capacitor from vin to the flag carries it up on a fast ramp, because at ss_cold the long pull-ups alone reached it only at 1.17 V, after the logic holds state (doc/notes/brown-out-power-up-ss-cold.md).
     - own rows ``power_on_false_ready``, ``power_on_ready`` and ``power_on_output_error`` in both cases at every corner; the planted fault ``brown_out_tied_low`` ties the logic's flag input to vss and fails ``power_on_false_ready`` (ready before any strobe, 9.6 mV of error at tt in a ``signoff sim`` run on a patched copy)
   * - DR23
     - Drawing the gate net as one net across ea, cal_switches, pass_device and rzcz merges drive and gate, where the loop bench breaks the loop because the path from vout through Cf into fold_b crosses only there. A break at fb would miss that path (Cf at 1 pF alone costs the 10 mA margin at ss_cold). The model bench also forces inp, which exists in an extraction only if labelled.
     - serious
     - drive (the isolation switch's output) and gate (the pass device's and rzcz's) are two labelled pins of the drawn ldo_core, on separate met4 nets of its channel, joined only in talon_ldo. inp, ea_out, fold_b and mid carry plain labels in the top cell, and cal is a port.
     - LVS of ldo_core against ``spice/ldo_core.spice`` with both ports, in ``signoff/ldo_core.toml``, whose planted layout fault ``drive_strapped_to_gate`` drops the switch's output onto the gate track and is caught by LVS; own row ``core_phase_margin`` on the extracted top at ss_cold and 1 mA (48.8 degrees in a ``signoff run`` of that configuration), and ``phase_margin`` at every load and corner in the whole run (57.8 degrees at ss_cold and 10 mA in a ``signoff sim`` run on the extracted top)
   * - DR24
     - Five units with the tap unit in the middle contradict the divider's four equal units (one above the tap, three below). Five equal units give a ratio of 0.8 or 0.6, so vout would be 1.125 or 1.5 V, beyond the DAC's 16 mV or so of correction at vout, and four units in a row have no centre for the single top unit.
     - moderate
     - Eight half-length units (w = 2.85, l = 107.5), two above the tap and six below, placed as B B B A A B B B between end dummies, each unit one straight segment. The schematic lists the eight units, so the extracted divider carries each unit's own mismatch.
     - own row ``divider_ratio_error`` in ``signoff/divider.toml`` at every corner (at most 1.4e-11 % in a ``signoff run`` of that configuration), its LVS, and ``model_output_error``, which the planted fault ``divider_dummy_in_string`` fails with the same slip in the netlist and in ``layout/divider.py``
   * - DR25
     - A common-centroid comparator pair needs two fingers a device, but its lvt devices are single 0.5 um fingers, kept small against kickback onto ea's output, and an lvt finger under 0.42 um has no model.
     - moderate
     - Single fingers side by side with dummy poly at both ends, in a core drawn mirror-symmetric about the tail, because 0.1 fF of imbalance on the pair's drains alone moves the decision by more than 1 mV (doc/notes/layout-comparator-symmetry.md). Their offset (sigma about 19 mV) is divided by ea's gain to about 10 uV at ea's input.
     - the comparator's LVS in ``signoff/comparator.toml``; own rows ``comparator_resolves`` and ``comparator_decision_time`` on the extracted comparator; ``output_error`` and the calibrate rows at every corner on the extracted top
   * - DR26
     - At 90 s a whole-circuit run, the sixty or so whole-circuit runs put CI on 2 cores near 75 minutes. A hysteresis read on a 6 mV/us ramp gains about 12 mV a side from the comparator's 2 us delay, so it passes with no hysteresis built.
     - moderate
     - The calibrate run keeps its 20 ns step ceiling and stopped at 33 us (DR9, 45 us since the keep-alive), which held a whole-circuit run near 25 s of CPU, and the DAC range bench finds its crossings by regula falsi. ``make test`` then took 93.6 minutes of user CPU time, about 50 minutes on 2 cores. On the drawn top, with the pass device in 50 fingers of 50 um, a calibrate run at tt takes 15.9 s of CPU when rerun alone from its run folder. With the keep-alive, whose search waits for the output and whose release runs to 45 us, and a dozen more whole-circuit runs, the clean-clone run of .ci/run of 2026-12-26 (10:25 UTC) used 84.6 minutes of user CPU time (README, Getting started). bo_threshold reads both thresholds on ramps of 0.5 mV/us, where the detector's delay of 0.3 to 0.4 us adds 0.2 mV at most.
     - own row ``bo_hysteresis`` at every corner with 8 seeds, which the planted fault ``bo_hysteresis_open`` fails (2.1 mV with the switch's gate on vss, at tt in a ``signoff sim`` run on a patched copy); the user CPU time of ``time make test``, given in the README

Review of the keep-alive regulator
----------------------------------

The plan for the keep-alive regulator was read in the same way, and four of its cases bear on the part built so far. DR30 and DR31 concern the sleep mode, which is not built yet (``signoff/pending``). Every figure below is from the whole run of 2026-12-26 (10:25 UTC) in a clean-clone run of .ci/run, on the extracted top cell and the keep-alive's own extraction, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The bleeder (w=18 l=2, about 48 uA) followed the main loop's power, so it was on through every search. At ss_cold with 100 uA of load the keep-alive, sized for 100 uA, would have to source about 160 uA, saturates, and the output settles near 0.56 V.
     - serious
     - The bleeder has a series switch and is on only once the main loop holds the output alone: the logic's bleed_off is high while the loop is open and falls 26 cycles after the close (doc/notes/logic-bleeder-after-keep-alive.md). The keep-alive's pass device (24/0.15 um) sources 576 uA at ss_cold and 1.5 V with its gate at its lowest, and 221 uA with 1.35 V in and 1.17 V out (keep_alive_drive on the extracted cell).
     - own rows ``keep_alive_calibrate_low`` and ``keep_alive_dip`` at 100 uA, every corner (1.171 V worst, ss_hot); ``bleeder_sink_current`` in ``signoff/bleeder.toml`` with the switch closed
   * - DR28
     - The keep-alive is untrimmed and the main output is within 8 mV, so which regulator is higher could be random per seed. With the keep-alive lower the output falls at entry before its 1 uA amplifier can move its gate. With it higher, dropping ka_on leaves the output falling while ea climbs down from its top rail.
     - serious
     - The keep-alive's level sits about 28 mV above 1.2 V (a ratioed input pair, 30 um on vref against 18 um on the tap). A release by the gate, as the plan had it, still dropped the output to 1.0 to 1.05 V, because ea closes at its top rail and needs up to 13 us at ss_cold to bring its gate down. The level therefore steps to about 1.17 V when ka_on falls, three of the five vref fingers going to vss, so the main loop takes the output from below while the keep-alive still holds it, and the amplifier stops 16 to 18 us later (doc/notes/keep-alive-gate-release.md).
     - own row ``keep_alive_level`` at 0, 10 and 100 uA, every corner, 8 seeds (1.215 to 1.234 V); ``keep_alive_calibrate_low`` and ``keep_alive_calibrate_high`` through the search, the close and the release at 100 uA (1.171 to 1.247 V over the corners)
   * - DR29
     - A brown-out resets sar_cal, whose release needs clock edges. If the reset also cleared ka_on, both regulators would stay off. If it opened the main loop, the output would fall at 1.1 V/us before the keep-alive could take it.
     - serious
     - ka_on is en and one register combined without the clock, and the reset clears only the register, so ka_on stays high through any reset while en is high. A brown-out closes the main loop instead of opening it, so the main loop and the keep-alive hold the output together, and after the flag falls the logic waits 8 cycles before it opens the loop (doc/notes/logic-brown-out-hand-over.md). The keep-alive's pass gate goes to vin at once while vref or ibias is absent.
     - the logic bench's bo cases in every phase, en falling, and bo with the clock stopped (released before and after the clock restarts), with the planted fault ``logic_ka_on_cleared_by_reset`` caught; own rows ``keep_alive_brown_out`` and ``keep_alive_brown_out_rerun``, vin to 1.35 V with 1 us edges for 10 us at 100 uA (1.155 V worst, ff_hot)
   * - DR32
     - The load step of the keep-alive was estimated at 30 mV for a 200 kHz crossover. The deviation S / (C (2 pi fc) squared) gives 63 mV, and the crossover is lowest at the step's light end.
     - moderate
     - Miller compensation from the pass gate to vout (36 x 36 um, 2.6 pF) with an 81 kOhm zero resistor puts the crossover at 231 to 349 kHz at no load over the corners (keep_alive_loop on the extracted cell).
     - own rows ``keep_alive_load_step`` (22.7 mV worst, ss_hot) and ``keep_alive_phase_margin`` at 0, 10, 100 and 150 uA (63.7 deg worst, ss_hot at no load), every corner; the planted fault ``keep_alive_small_cc`` in ``signoff/keep_alive.toml`` draws Cc at 16 x 16 um in netlist and layout and is caught by the phase margin
