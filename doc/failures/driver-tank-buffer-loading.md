# Driver: too little swing when fed by the tank buffer itself

**Failure.** With the tank buffer cell (240 ohm loads, 2.5 mA) in place of the testbench source, and 0.25 V differential peak at 6.56 GHz on its input, the driver gave 363 mV peak-to-peak at tt and 275 mV at ss 125 C. With 0.5 V differential peak on the buffer input it gave 439 mV at ss 125 C.

**Cause.** The driver's input presents about 100 fF a side at 6.56 GHz, three quarters of it the gate capacitance of the 60 um pre-driver pair and the rest its Miller capacitance. Against 240 ohm this puts a pole near 6.6 GHz on the buffer output, whose swing at ss 125 C drops from 482 mV to 308 mV peak-to-peak differential when the driver is connected. A smaller pre-driver pair (40 um or 30 um) unloads the buffer but loses more gain than it saves.

**Fix.** Made in the tank buffer, not in the driver. A single stage at lower load resistance did not help (see the note on the single-stage buffer), so the buffer became a gain stage followed by a 5 mA output stage with about 120 ohm loads. The chain bench now gives 536 mV at tt and 434 mV at ss 125 C in high mode.

**Run.** A scratch transient of the tank buffer cell driving the driver cell and the 100 ohm termination, at tt and at ss 125 C, with a 50 ohm a side sine source on the buffer input.
