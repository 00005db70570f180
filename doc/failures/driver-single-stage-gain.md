# Driver: one CML stage is too weak at 6.56 GHz

**Failure.** A single AC-coupled pair (W = 120 um, 10 mA, 50 ohm loads) driven by the tank buffer stand-in (0.3 V differential peak through 100 ohm a side) gave 342 mV peak-to-peak at 6.56 GHz at tt and 311 mV at ss 125 C, against the specification's 400 mV. A wider pair (180 um) gave no more, because its gate load slowed the input node.

**Cause.** The pair is velocity-saturated at 5 mA a side (gm/Id near 7 at ss 125 C), so with 25 ohm a side its small-signal gain is below 1 and the input swing never steers the tail fully.

**Fix.** A pre-driver (60 um pair, 6 mA, 180 ohm loads) now drives the output pair, whose loads were raised to 69 ohm. The bench gives 488 mV at tt and 422 mV at ss at 6.56 GHz.

**Run.** Scratch transients of the driver cell with the testbench source and load at tt, ss 125 C and ff -40 C.
