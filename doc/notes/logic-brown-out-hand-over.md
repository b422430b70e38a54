# Brown-out hand-over to the keep-alive

The first logic with the keep-alive opened the main loop at every reset, as before, and raised ka_on at the same instant. In a whole-circuit run at 100 uA the output then fell as soon as the brown-out flag rose: the pull-up turns the main pass device off within nanoseconds, 112 uA discharge 100 pF at 1.1 V/us, and the keep-alive's 1 uA amplifier needs several microseconds to bring its gate down from vin. A gate that has to move 0.9 V on a 27 mV error moves at about 30 mV/us.

A brown-out now closes the loop instead. The loop's flip-flop is set by en low and cleared by bo with en high, so the main loop keeps the output through the brown-out while the keep-alive, already on, takes it over. After bo falls the search waits a hand-over of 8 cycles before cal rises. A release by en finds the loop open and starts the search at once, because the keep-alive then starts from an empty output and its amplifier is fully driven. The flip-flop maps to sky130_fd_sc_hd__dfbbp, and the routed netlist passes the reset test.

With 1 us edges to 1.35 V for 10 us at 100 uA, the least output in `signoff sim` runs of the dip bench on the schematic was 1.157 V at ff_hot and 1.170 V at tt.
