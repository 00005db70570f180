# Model: tuning-curve fit too steep at mid-window and too flat at the ends

**Failure.** The first loop model fitted a least-squares cubic through the five tuning points of each code. In high mode at tt, code 3, it gave a local Kvco of 114 MHz/V at vtune 0.85 V, where the fit's own points lay 257 MHz/V apart over the last step, and the window ends set the least bandwidth of the whole sweep.

**Cause.** A cubic through five points bends away from the outer points to fit the inner ones, so its slope at the window ends is an extrapolation. Scratch oscillator transients at 0.80, 0.825 and 0.85 V of the same code gave 221 and 194 MHz/V over the two 25 mV steps, about 180 MHz/V at the end.

**Fix.** The curve is now a monotone cubic (PCHIP) through the points, with the end slopes carried on outside the window. It gives 180 MHz/V at 0.85 V for that code and can never turn a rising set of points into a negative gain.

**Run.** Oscillator-bench transients of high mode, code 3, at tt: the five fit points (20 ns runs) and 0.80, 0.825, 0.85 V (14 ns runs, scratch).
