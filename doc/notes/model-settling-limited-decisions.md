# Search decisions limited by ea's settling

The model first replayed the search on ea's DC input offset at the comparator's trip level. At 2 of the 16 seeds of `signoff sim signoff/talon_rail.toml model --corner tt,ss_cold,ss_hot,ff_hot` (2026-12-25) the whole circuit ended one code away from the model. At ss_cold sample 2 the model cleared trial code 11, whose trip offset was -104 uV, and ended on 10; the circuit kept 11. At ss_hot sample 1 the model ended on 13 and the circuit on 12. The output errors still agreed within 1.06 mV, one output LSB, so model_agreement held, while model_code_agreement missed.

The cause is the time that the search allows. The logic strobes 1.5 us after it changes the code, and with its input shorted ea's output starts from wherever the last trial left it, often a rail. Near balance the drive is small: 104 uV at a unity-gain frequency of 82 MHz (an AC analysis at the trip level, ss_cold sample 2) moves the output about 0.05 V/us, against the 0.55 V from the low rail to the trip level. So a decision within a few hundred microvolts of balance follows ea's history as well as its offset, and the band of the comparator's 1 mV resolution (about 0.4 uV at ea's input) does not hold it.

Attempt 1 replayed the search with ea's output as one pole within its rails, from the unity-gain frequency, the gain at the trip level and the rails read in the search's configuration. At ss_cold sample 2 it predicted that the output from the low rail reached 0.681 V at the strobe of code 12, 94 mV short of the trip level, and ended on 12, where the circuit, whose output did cross, ended on 11. The folded cascode recovers from its rail faster than one pole predicts, so the attempt was not kept.

Attempt 2 stopped the pole at ea's own output level with the input shorted at each code, read by an operating point, in place of rails common to all codes, and let a strobe go either way within the comparator's resolution plus 5 % of the distance the output had travelled since the code change. At ss_cold sample 2 it gave codes 12 or 11, and the circuit's 11. Over the whole `signoff run signoff/talon_rail.toml` made with it (2026-12-25) it missed at 4 of 16 seeds (tt samples 1 and 2, ss_cold sample 1 and ss_hot sample 4), each time ending one code short of a trial that the circuit's ea reached from the far side of the trip level in time. The one-pole settling is too slow for large steps and right only near balance, so the attempt was not kept.

Attempt 3, which the model keeps, reads ea's settling from a block run instead of a formula. In the search's configuration, with ea's input shorted and the comparator's clock held low, one transient applies the trial codes in turn every 2 us from the untrimmed state, and the model reads ea's output at each strobe, 1.5 us after each code change, against the comparator's trip level (found by its own strobes at code 16). The next trial code follows from that decision, so the transient stops at each code change, takes the new code and resumes. In `signoff sim signoff/talon_rail.toml model --corner tt,ss_cold,ss_hot,ff_hot` of 2026-12-25 the model's code equalled the circuit's at all 16 seeds and at the four nominal runs, and the signed errors agreed within 0.145 mV (ff_hot sample 1). ea's DC offset is still read, by operating points, at the codes that the search ends on and at code 16, for the output error.
