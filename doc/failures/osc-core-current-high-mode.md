# Core at 1 mA keeps the low resonance alive in high mode

**What failed.** With the core's high-mode tail leg at 20 times the 50 uA reference (1 mA), the low resonance had a small-signal loop gain of 1.33 in high mode. In a 30 ns transient at the typical corner with both windings kicked, the two modes kept growing side by side (primary lines at 3.06 and 6.25 GHz within 0.2 dB of each other).

**Cause.** A complementary pair at 1 mA gives the primary about 3.5 mS of negative conductance, twice the low-mode loss seen there (1.8 mS). In strong inversion the transconductance only falls with the square root of the current, so any tail near a third of the low-mode current starts the low mode by itself.

**Fix.** The high-mode leg was cut to 6.7 times the reference (about 0.33 mA), and the same transient then settled in the high mode with the low resonance more than 90 dB down. Once the core pair was widened for the low mode, 0.33 mA gave the low resonance a loop gain of 0.93 in high mode at tt, so the leg was cut again to 3.25 times the reference (about 0.16 mA), which gives 0.48 at tt and 0.39 at ss. That still left 0.64 at ff against the budget of 0.5, so the leg went down to 2 times the reference (about 0.1 mA). Port admittance sweeps of the first-cut tank then gave 0.34 at tt, 0.41 at ff and 0.27 at ss, while the high-mode loop gain at ss stayed at 2.07.

**Shown by.** Transient of the oscillator level at tt, high mode, code 3, vtune 0.6 V, 30 ns, with the two leg sizes, and the loop-gain figures of the osc bench at tt and ss.
