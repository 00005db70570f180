# Tank buffer: first two-stage cut short of margin when fed by the tank

**Failure.** The first two-stage buffer (30 um gain stage, 384 fF coupling capacitors) gave 426 mV peak-to-peak at the driver output at ss 125 C when fed from an ideal 0.21 V sine, but only 409 mV in the clock chain testbench, where the oscillator in high mode at code 3 and vtune 0.6 V drives it. The specification's 400 mV was met with 2 % margin.

**Cause.** The primary's high-mode swing at ss falls to about 206 mV with the larger buffer in place (213 mV with the first-cut buffer), and the driver compresses at ss 125 C, so a larger buffer swing gains only about 0.4 mV at the pad for each millivolt at the driver input.

**Fix.** The gain-stage pair was widened to 40 um and the coupling capacitors raised to 726 fF, so 0.9 of the primary swing reaches the gates. The chain testbench now gives 434 mV at ss 125 C and 536 mV at tt in high mode, at about 60 fF a side of load on the primary instead of 44 fF.

**Run.** The clock chain testbench at tt and ss 125 C, outside CI, and scratch transients of the buffer fed from an ideal sine.
