# Relock: the core's start kicked the varactor gates, and low mode relocked in 1.53 to 1.83 us

**Failure.** With the detector released ahead of the divider (doc/failures/relock-first-comparison.md), relock_us was 1.53 us at tt and 1.83 us at ss against 1.5 us, and 1.165 us at ff, each in low mode; high mode took 0.625 to 0.925 us. At the detector's first comparison the low-mode oscillator ran 2.29 % (tt), 1.88 % (ss) and 1.99 % (ff) below the frequency that the fit gives at the held vtune, and the loop model had to pull vtune across the window for it.

**Cause.** Not the hold: after 100 us vtune had moved 0.03 to 1.0 mV and the gate lines under 0.01 mV. The wake run at tt (low mode, code 3) showed the primary's common mode at 0.076 V while the core was off and 0.49 V once it ran, a step of about 0.42 V when the core starts. The varactor gates, coupled to the winding through 1.5 pF, rose with it from 0.458 V to 0.768 V (slice 0), 0.31 V above their tap, and came back through 100 kohm with a time constant near 150 ns, so at the first comparison, 80 ns into the run-up, they still stood about 0.24 V high. Their charge flowed into the taps' 20 pF and lifted the taps by 25 mV in 100 ns. High mode, set by the secondary, saw a smaller step on its own gates. The standby droop that the plan feared was not the cause; the start of the core was.

**Attempts.** Each as `benches/relock.py --from` the corner's model bench folder (schematic, 2026-12-24):

1. Detector released one edge before the divider (landed): 1.53 us tt, 1.83 us ss, 1.165 us ff, low mode worst in each.
2. Run-up of 48 reference cycles in place of 16, so that the gates come back before the detector starts (scratch copy of the sequencer, ss): the high-mode wake run passed the bench's 15-minute bound for one run, so this gave no figure and was dropped; it would also have added 160 ns to every wake and three times the run's cost.
3. A transmission gate across each gate resistor, closed while the core is off and for about 20 ns after it starts (an RC timer on en inside the oscillator level, scratch copy), so that the gates follow their taps through the core's common-mode step and the oscillation then builds on the unloaded tank: 1.055 us tt, 1.335 us ss, 0.835 us ff (low mode), 0.595, 0.29 and 0.55 us in high mode. The low-mode offset at the first comparison fell to -0.69 % (tt), -0.76 % (ss) and -0.70 % (ff).

**Fix.** Attempt 3's transmission gates, in circuits/varactor.sp, driven from the logic and not from a timer on en. With the timer on en, the osc bench at tt (`signoff sim`, 2026-12-24) read low_modal_q 6.83 and high_modal_q 4.87 in place of 8.235 and 5.19, low_mode_gain 2.67 in place of 3.01 and held_code_margin 0.115 %: the bench measures the tank with the core's enable low, and the timer closed the gates' bypass there, loading each winding through about 1.5 kohm a gate. The sequencer now drives a port of its own, gate_set, high while the core is off and for four reference cycles (20 ns) after it starts (SET_CYCLES), and every bench that holds the oscillator without the logic ties it low.

**Left open.** The charge that the gates take from the core's step still lands on the taps' 20 pF and lifts them by about 38 mV (ss, low mode), which their 10 kHz filters bring back in about 16 us. That is the -0.7 % that remains at the first comparison; the loop model takes it as a fixed offset, which it is for the 1.5 us that relock lasts. A tap filter bypassed together with the gates, or a gate line held through standby, would remove it. The wake runs cost 4 to 9 CPU-minutes a mode and corner, most of it the wake run's 110 ns of oscillator and divider before the detector starts.
