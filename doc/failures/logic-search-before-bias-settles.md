# Logic: the band search counted before the gate biases settled

**Failure.** The sequencer started the band search 52 reference cycles (260 ns) after it enabled the bias, while the varactor gate biases took 2.1 to 2.6 us to come within 5 mV of their final values and 3.3 to 3.7 us to come within 1 mV. At 1 us vb2 still stood 47 mV high, about 0.27 % of frequency at -367 MHz/V, against the search's resolution of 0.39 %.

**Cause.** The bandgap's amplifier runs on a 1 uA tail with a 1 pF dominant pole, so the reference and the tap string overshoot and settle over microseconds, and the twelve gates follow the taps through 100 kohm. The 32-cycle bias wait assumed a fast bias. The plant of the logic bench had no start-up of the bias, so no case could see it.

**Fix.** The taps now reach the gates through the reference's 10 kHz filters, whose resistors are shorted by pass gates until the reference's start timer runs out (3.05 us after en at tt). With the filters' 20 pF on the taps the bandgap settles with less overshoot: the gates came within 1 mV 2.0 to 2.2 us after en. The sequencer waits 640 reference cycles (3.2 us) in its bias state, so the search starts about 3.3 us after en. The plant settles its frequency from 5.8 % fast with a 0.31 us time constant after a 0.1 us delay once en_bias rises, and the case search_after_taps checks that the taps have settled when the search starts and that the search then picks the target's code (codes 1, 4 and 6 at tt, ss and ff). With the former 32-cycle wait that case failed at all three codes at tt.

**Runs.** Bias start-up transients at tt of the bias block with the follower, the core's reference diode and both varactor blocks as load, 6 us and 10 us (scratch decks). cocotb bench through `signoff sim signoff/regainclock.toml logic` (69 cases, no failure), and the new case alone with the former wait.
