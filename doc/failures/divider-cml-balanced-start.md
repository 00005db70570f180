# Divider: prescaler does not start in a noiseless simulation

**What failed.** The master-slave CML stage, driven by a clean differential sine, kept both
outputs at the same voltage for the whole run. No output edge came, and the measurements of the
chain found nothing.

**Cause.** The circuit and its stimulus are exactly symmetric, and ngspice adds no device noise
in a transient, so the balanced state is never left. In silicon, noise starts the divider at
once.

**Fix.** Every deck that holds the prescaler sets one latch to an unequal state with .ic
(for example v(xhigh.xprescale.mp) = 1.2 V and v(xhigh.xprescale.mn) = 0.8 V). Any deck of the
whole loop needs the same line.

**Run.** First prescaler transient at tt, 6.56 GHz (outside CI).
