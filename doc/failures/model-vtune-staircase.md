# Model: tuning curve from one stepped-vtune run reads the wrong Kvco

**Failure.** To save oscillator runs, one transient a code stepped vtune through the five fit points, 18 ns on the first level and 9 ns on each later one. In high mode at tt, code 0, the four slopes read 399, 483, 466 and 359 MHz/V against 438, 570, 468 and 296 MHz/V from one run a point, up to 21 % apart.

**Cause.** Each varactor gate sits on a 50 kohm bias resistor with about 1.3 pF to the tank and to vtune, a time constant near 65 ns. A step of vtune pulls the gates along, and they return over several tens of nanoseconds, so a level measured 3 ns after its step sees a partly compensated varactor.

**Fix.** The model bench runs one short transient a point again (14 ns in high mode, 18 ns in low mode). Note that the same time constant makes the varactor's gain at loop frequencies differ from its static Kvco, which the model does not include.

**Run.** Scratch staircase transients of codes 0 in both modes at tt, against the single-point runs of the model bench at tt.
