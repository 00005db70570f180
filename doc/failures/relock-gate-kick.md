# Relock: the core's start kicked the varactor gates, and low mode relocked in 1.53 to 1.83 us

**Failure.** With the detector released ahead of the divider (doc/failures/relock-first-comparison.md), relock_us was 1.53 us at tt and 1.83 us at ss against 1.5 us, and 1.165 us at ff, each in low mode; high mode took 0.625 to 0.925 us. At the detector's first comparison the low-mode oscillator ran 2.29 % (tt), 1.88 % (ss) and 1.99 % (ff) below the frequency that the fit gives at the held vtune, and the loop model had to pull vtune across the window for it.

**Cause.** Not the hold: after 100 us vtune had moved 0.03 to 1.0 mV and the gate lines under 0.01 mV. The wake run at tt (low mode, code 3) showed the primary's common mode at 0.076 V while the core was off and 0.49 V once it ran, a step of about 0.42 V when the core starts. The varactor gates, coupled to the winding through 1.5 pF, rose with it from 0.458 V to 0.768 V (slice 0), 0.31 V above their tap, and came back through 100 kohm with a time constant near 150 ns, so at the first comparison, 80 ns into the run-up, they still stood about 0.24 V high. Their charge flowed into the taps' 20 pF and lifted the taps by 25 mV in 100 ns. High mode, set by the secondary, saw a smaller step on its own gates. The standby droop that the plan feared was not the cause; the start of the core was.

**Attempts.** Each as `benches/relock.py --from` the corner's model bench folder (schematic, 2026-12-24):

1. Detector released one edge before the divider (landed): 1.53 us tt, 1.83 us ss, 1.165 us ff, low mode worst in each.
2. Run-up of 48 reference cycles in place of 16, so that the gates come back before the detector starts (scratch copy of the sequencer, ss): the high-mode wake run passed the bench's 15-minute bound for one run, so this gave no figure and was dropped; it would also have added 160 ns to every wake and three times the run's cost.
3. A transmission gate across each gate resistor, closed while the core is off and for about 20 ns after it starts (an RC timer on en inside the oscillator level, scratch copy), so that the gates follow their taps through the core's common-mode step and the oscillation then builds on the unloaded tank: 1.055 us tt, 1.335 us ss, 0.835 us ff (low mode), 0.595, 0.29 and 0.55 us in high mode. The low-mode offset at the first comparison fell to -0.69 % (tt), -0.76 % (ss) and -0.70 % (ff).

**Fix.** Attempt 3's transmission gates, in circuits/varactor.sp, driven from the logic and not from a timer on en. With the timer on en, the osc bench at tt (`signoff sim`, 2026-12-24) read low_modal_q 6.83 and high_modal_q 4.87 in place of 8.235 and 5.19, low_mode_gain 2.67 in place of 3.01 and held_code_margin 0.115 %: the bench measures the tank with the core's enable low, and the timer closed the gates' bypass there, loading each winding through about 1.5 kohm a gate. The sequencer now drives a port of its own, gate_set, high while the core is off and for four reference cycles (20 ns) after it starts (SET_CYCLES), and every bench that holds the oscillator without the logic ties it low.

**Whole CI run** (clean clone of commit 20c3d23, 2026-12-25, schematic, the plant and relock on model/loop.py with pump compliance and the detector's offset at the filter's level): relock_us 1.17 us at tt, 1.55 us at ss and 0.87 us at ff, each in low mode (high mode 0.27, 0.765 and 0.35 us). The low-mode oscillator stood 0.65 % (tt), 0.65 % (ss) and 0.66 % (ff) below the target at the first comparison, and the wake's first compared fb edge lay 726, 914 and 694 ps after its reference edge. On the model alone (the ss fit and wake of that run), the same start with no frequency offset relocks in 0.905 us and with -0.3 % in 0.665 us: the offset, not the phase step, sets the time.

**Cause of the offset, measured.** The earlier reading, that the lift of the taps is all of it, was wrong. In the ss low-mode wake run of that CI run the taps rose 30 to 38 mV within 40 ns of the core's start; the primary's common mode went from 0.14 to 0.51 V between 40 and 60 ns; and the slice-0 gate, averaged over 2 ns, stood 167 mV above its tap at 60 ns, while gate_set still closed its transmission gate, and 70 to 90 mV above it from 100 ns to the end of the run. So the transmission gate does not hold the gate at its tap through the start: either it conducts more on one half of the growing swing, or it lags the common mode's rise of about 25 mV a nanosecond (its 1 to 2 kohm on about 1.6 pF is near 2.4 ns); these two were not separated. Once it opens, the 100 kohm resistor brings the gate down with a time constant near 150 ns (an estimate from the resistor and the coupling capacitor). The frequency rose with it, 3.1754 GHz at 80 ns and 3.1792 GHz at 140 ns.

**Attempt 4.** Tap filter capacitors 60 pF in place of 20 pF (scratch copy of the CI run's ss netlist, `benches/relock.py --from`, 2026-12-25): the taps rose 11 to 16 mV, the low-mode offset fell from -0.65 to -0.50 %, and relock_us was 1.335 us at ss (low mode; high mode 0.99 us, from a wake error of 1266 ps). So the taps' lift is about 0.15 % of the 0.65 %. Not landed: the capacitors make the tap string's slow mode, the longest part of the bias block's start-up (doc/failures/bias-start-up-time.md), and three times the capacitance would about double it, against the 1 us that cold start needs; they would also add about 0.08 mm2.

**Left open.** relock stays in signoff/pending at 1.55 us (ss, low mode). What would meet it is a gate line that comes back to its tap within tens of nanoseconds after the core starts without being pumped by its switch: a hold whose conduction does not depend on the swing's sign (a resistor of a few kohm switched in beside the 100 kohm for the run-up, or a switch on the gate's low-swing side), together with a tap filter bypassed for the run-up. The run-up of 48 cycles (attempt 2) would also let the gates come back, at three times the wake run's cost. The wake runs cost 5 to 8 CPU-minutes a mode and corner (481 and 350 CPU-seconds in high and low mode at tt in the CI run above), twice over because the fault that moves a model row reruns the model bench.

**Attempt 5, landed.** The gates now keep their charge while the core is off after it has run: each gate resistor has a transmission gate at its tap end, which the oscillator level opens while drv_fast is high and en low (standby and the hold of a mode change), and gate_set ties the gates only from reset through the core's first start (doc/failures/osc-wake-start-offset.md). The coupling capacitors then hold the charge of the running oscillator, and the gates come back to their taps with the common mode. The secondary driver's reference diode now carries its current in every state, so the bias block's shared sink no longer takes a step at each wake. The relock bench's operating point is now that of the core running, with the rest in standby, and the wrapper's preset stops the core, so the gates start the standby with the charge of a lock. The model bench at tt (`signoff sim`, 2026-12-25, schematic with the drawn bank and driver) gave relock_us 0.89 us in low mode, the frequency at the first comparison +0.002 % from the target, and 1.01 us in high mode, from a wake error of +1049 ps with no frequency offset; the detector's first comparison still sees fb about 1 ns late, which now sets the time.
