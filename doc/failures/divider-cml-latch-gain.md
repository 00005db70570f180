# Divider: CML latches too weak to regenerate

**What failed.** With 0.35 to 0.75 mA a latch, 4 um latch pairs and 400 to 520 ohm loads, both
latch outputs settled at the same voltage after a few input cycles and the stage stopped
dividing at typical.

**Causes.** Two of them. The kit's w is the total width, so a 60 um tail mirrored 7.5 times the
8 um diode and not the 15 times intended. And a short-channel device at that current density has
a gm/Id near 5 /V, so gm R of the latch pair was about 1 and the loop could not hold a state.

**Fix.** Twice the data-pair width in the latch pair (12 um against 6 um), about 0.4 V of
swing (rppd 1 um by 2.4 um), and the mirror ratio checked against the simulated current.

**Run.** Prescaler-alone transient at tt, 3.0, 5.0 and 7.0 GHz (outside CI).
