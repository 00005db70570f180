# Logic: the band search counted before the gate biases settled

**Failure.** The sequencer started the band search 52 reference cycles (260 ns) after it enabled the bias, while the varactor gate biases took 2.1 to 2.6 us to come within 5 mV of their final values and 3.3 to 3.7 us to come within 1 mV. At 1 us vb2 still stood 47 mV high, about 0.27 % of frequency at -367 MHz/V, against the search's resolution of 0.39 %.

**Cause.** The bandgap's amplifier runs on a 1 uA tail with a 1 pF dominant pole, so the reference and the tap string overshoot and settle over microseconds, and the twelve gates follow the taps through 100 kohm. The 32-cycle bias wait assumed a fast bias. The plant of the logic bench had no start-up of the bias, so no case could see it.

**Fix.** The taps now reach the gates through the reference's 10 kHz filters, whose resistors are shorted by pass gates until the reference's start timer runs out. A first timer of 3 us closed the filters too early at two corners: at ss and 125 C the bandgap's taps were still 20 mV low at 3.4 us and at ff and -40 C still 4 mV high at 2.4 us, and each filter then held its error for its 16 us. The bandgap comes within 2 mV of its taps 1.6 us after en at tt, 2.5 us at ff, 4.0 us at ss and -40 C and 6.6 us at ss and 125 C. The timer now opens the pass gates 7.6 us after en at tt (5.9, 8.5 and 12.8 us at ff, ss and the slow-cold crossing), and the sequencer waits 1280 reference cycles (6.4 us) in its bias state. At the search's start the gates then stand within 2.3 mV of their final values at every corner, 0.017 % of frequency at most (ss and 125 C). The plant settles its frequency from 5.8 % fast with a 0.33 us time constant after a 0.25 us delay once en_bias rises (tt), and the case search_after_taps checks that the taps have settled when the search starts and that the search then picks the target's code (codes 1, 4 and 6 at tt, ss and ff). With the former 32-cycle wait that case failed at all three codes at tt.

**Runs.** Bias start-up transients of the bias block with the follower, the core's reference diode, the secondary driver and both varactor blocks as load, 6 to 16 us, at tt, ss (125 C, 1.14 V), ff (-40 C, 1.26 V) and ss at -40 C and 1.14 V (scratch decks). cocotb bench through `signoff sim signoff/regainclock.toml logic` (69 cases, no failure), and the new case alone with the former wait.

**Later.** The faster reference of the bias start-up work (bias-start-up-time.md) brings every tap within 2 mV 0.97 to 1.45 us after enable, and the start timer now opens 1.81 to 2.90 us after it, so the sequencer's bias wait is 360 reference cycles (1.8 us). The plant now holds its frequency 5.8 % fast for 0.3 us and then lets a tail of 1.0e-2 decay with 0.27 us, which passes through the slowest run's figures (tt at -40 C) at 1.0 and 1.6 us; search_after_taps keeps its bound of 1e-4 at the search's start.
