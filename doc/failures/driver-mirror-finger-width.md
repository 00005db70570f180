# Driver: tail mirror ratio off by 20 %

**Failure.** With a 1 um wide reference diode and tails of 10 um fingers, the driver drew 16.5 mA at tt where the 270:1 width ratio predicts 13.5 mA.

**Cause.** The narrow diode and the wide tail fingers do not share the same threshold voltage (narrow-width effect), so the mirror ratio is not the width ratio.

**Fix.** Both tails are now drawn in 1 um fingers like the diode (ng = 120 and ng = 200). The driver draws 14.9 mA at tt and 13.8 mA at ss 125 C.

**Run.** Scratch transients of the driver cell at tt, ss 125 C and ff -40 C, comparing the supply current against the nominal ratio.
