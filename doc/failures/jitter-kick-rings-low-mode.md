# Jitter: a charge kick rings the inactive resonance

**Failure.** In the first impulse-sensitivity run the delay between the kicked and the free oscillator changed by up to 450 fs from one zero crossing to the next after each kick, in a pattern that repeated every two carrier periods and had not died out eight cycles later. A kick's phase shift read from the crossing just before the next kick moved by more than its own size.

**Cause.** A kick across one winding excites both resonances of the transformer. The low resonance sits at half the carrier and keeps a loop gain of about 0.54 in high mode, so it decays over some ten cycles and beats with the carrier at the zero crossings.

**Fix.** The delay before each kick is averaged over two carrier periods, one whole period of the beat, and the kicks are eight cycles apart. The ISF of both windings then agreed within 3 % between a 1 ps and a 2 ps time step, and the kicks alternate in sign, which would show a response that is not linear.

**Run.** Impulse-sensitivity transients of model/jitter.py at tt, code 3, vtune 0.57 V, schematic, with 24 and then 20 kicks a winding.
