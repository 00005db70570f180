# Loop: divider miscounts in the whole IP in high mode

**Failure.** In the ten-cycle run on transistors in high mode the oscillator ran at 6.38 GHz, but the secondary winding showed 33 to 36 rising crossings between consecutive feedback edges in place of 32. The feedback period was 5.64 ns, and every cycle was a count error.

**Cause.** The tank buffer drives both the divider and the forwarded-clock driver. With both loads its output swing was 166 mV peak-to-peak differential, and the CML divide-by-2 ran at its own rate (3.5 GHz) in place of following its input. With the driver taken off the same net, the swing was 266 mV and the divider followed at 3.2 GHz. The oscillator bench loads the buffer with 30 fF a side, and the driver's input adds about 100 fF a side.

**Fix.** Not in the loop level. The tank buffer became two stages, the second with 120 ohm loads at 5 mA, so it drives the divider and the driver together. The next ten-cycle runs counted 32 in high mode and 16 in low mode in every cycle.

**Run.** Ten-cycle deck of benches/loop.py in high mode at tt (code 4, vtune 0.70 V), and the same deck with the driver removed from a scratch copy of the pll level.
