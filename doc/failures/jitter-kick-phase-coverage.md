# Jitter: kicks placed on the nominal period missed part of the cycle

**Failure.** In the model bench run at tt the primary ISF came out at 5.3e11 rad/C rms, against 2.9e11 in a run at a vtune only 18 mV away, while the secondary agreed within 3 %. The primary kicks covered only 4.8 rad of the cycle, and one kick that landed 1 ps after a zero crossing read +7e11 rad/C where its neighbours read -4e11.

**Cause.** The kicks were spaced on the nominal 6.4 GHz period, and the oscillator ran 0.06 % slow at the fitted lock vtune. Over the 320 cycles of the run that error moves the last kick by a fifth of a cycle, so the sweep of phases fell short of one cycle and the harmonic fit swung freely over the gap. Separately, the delay level before a kick took in a crossing that the kick's own pulse had already moved.

**Fix.** A short run of the same deck first measures the oscillator's own period, and the kicks are placed on it with a step that sweeps each winding over 1.2 cycles. The margin is needed because the frequency still drifts after the short run, by 4.5e-4 of the period over the kicks at tt. The AC-coupled varactor gates (50 kohm and 1 pF) are the likely slow node, which was not traced further. The run fails when a winding leaves more than 2 pi/11 of the cycle unsampled. Crossings within the kick width before a kick are left out of the level.

**Run.** Model bench at tt (code 3, vtune 0.563 V, trim 2, schematic) against a separate run of model/jitter.py at vtune 0.581 V.
