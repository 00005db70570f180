# Pump: standby leakage over 2 nA at ss 125 C

**Failure.** With en low, the pump leaked 2.3 nA into out at 0.35 V at ss, 1.14 V and 125 C, against the 2 nA budget. It fell to 0.9 nA at 0.85 V.

**Cause.** The steered-off branch was held within 8 mV of out, so subthreshold current through the off switches was small and did not change with channel length. The current came from the 30 um PMOS output switch itself, whose gate at vdd faces a drain at 0.35 V (gate-drain tunnelling and GIDL, which scale with width).

**Fix.** The PMOS steering switches were narrowed to 16 um and shortened to 0.15 um to keep their drive. The leakage is 1.2 nA at 0.35 V.

**Run.** Scratch DC sweeps of the pump cell with en low at ss 125 C, with the input gates of both amplifiers moved to a separate node to rule them out.
