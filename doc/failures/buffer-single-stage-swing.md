# Tank buffer: one stage at 120 ohm and 5 mA gives no more driver swing

**Failure.** With the buffer's loads halved to 120 ohm, its tail doubled to 5 mA and its pair doubled to 40 um, the driver gave 231 mV peak-to-peak at 6.4 GHz and ss 125 C, no better than the 2.5 mA buffer (229 mV). The buffer was fed 0.21 to 0.22 V differential peak, about the primary's high-mode swing at ss, and loaded by the driver with its 100 ohm termination and by the divider level. Wider pairs and coupling capacitors up to 384 fF raised the swing to 386 mV at best, with the buffer then loading the primary with about 105 fF a side.

**Cause.** The output common mode holds the product of tail current and load at 0.6 V, so the pair's low-frequency gain depends only on its current density. Doubling the pair at the same density doubles its gate capacitance, which the 54 fF coupling capacitor divides down further. At 6.4 GHz the gain of one stage into 130 fF of driver and divider plus its own drains stayed near 1 at ss 125 C.

**Fix.** Two stages. A 40 um gain stage at 2.5 mA with 220 ohm loads is DC-coupled to a 60 um output stage at 5 mA with 120 ohm loads, behind 726 fF coupling capacitors. In the same test the driver gives 452 mV at ss 125 C, with about 60 fF a side on the primary. The buffer draws 7.5 mA instead of 2.5 mA.

**Run.** Scratch transients of the tank buffer driving the driver cell, its termination and the divider level, with an ideal 6.4 GHz sine on the buffer input, at tt and ss 125 C.
