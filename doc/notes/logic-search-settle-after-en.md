# Search settle after en

With the keep-alive in place, the first clean-clone run of .ci/run failed model_code_agreement at sample 4 of tt, ss_hot and ff_hot: the whole circuit's search ended one code away from the model's replay (15 against 16 at tt). The search began 3 us after en, while the keep-alive was still bringing the output up, and the output's slope reached ea's folding node through its 0.5 pF lead capacitor Cf, so the first strobes saw an offset that the model's static block runs do not have.

After en the sequencer now waits 13 cycles instead of 4 before the first trial bit, so the first strobe falls about 9 us after en, once the output has settled. After a brown-out the hand-over has already left the output settled, so the settle stays at 4 cycles there. In the next clean-clone run the model's code matched the circuit's at all 16 seeds. ready now rises 37 us after en, against the 40 us of the start-up row.
