# Bank layout: switch routing coupled the inner nodes

**Failure.** The first drawn bank passed DRC and LVS, but Magic's extraction put 63.5 fF between the inner nodes of bit 2 (30.1 fF in bit 1, 14.0 fF in bit 0). The coupling sits in the shunt leg behind each bit's MIMs when the bit is off, so it adds to the capacitance at code 0 and takes away from the step. After a first fix it was still 33.3, 15.3 and 6.6 fF, which cost the bands about 1.1 to 1.35 % of their top edge and gave a DNL of 0.09 LSB, because the ratio was 1 : 2.3 : 5.0 and not 1 : 2 : 4.

**Cause.** Every source and drain strip first carried a Metal2 strip over its whole 2 um finger, so xa and xb Metal2 ran side by side at 0.28 um. With the Metal2 cut back to short pick-ups, three causes remained. The pick-ups still crossed the finger beside the other net's Metal1 strips, the gate Metal1 bars ran across both ends of every row so the strips could not leave the active area, and each row had an xa bar above and an xb bar below, so the xa bar of one row faced the xb bar of the next at 0.3 um over about 14 um. Bit 0 has one row and no such pair, which is where the uneven ratio came from.

**Fix.** The gates are now contacted only at the ends of their poly bars, beyond the outer strips. The xa strips run out in Metal1 past one end of the active area and the xb strips past the other, with their Via1 cuts outside the device. The rows alternate in direction, so every space between two rows holds one bar of a single net, shared by both rows. The coupling fell to 23.4, 11.5 and 5.7 fF (bits 2, 1 and 0), a ratio of 1 : 2.0 : 4.07.

**Limit.** Magic's Metal1 sidewall rule gives about 0.2 fF for each gap between the kit PCell's own strips (0.16 um wide, 0.35 um apart, 2 um long), or 5.1 fF in a row of 26 fingers, and the measured 5.7 fF a row is within 0.7 fF of that. So every bit stays above 4.5, 9 and 18 fF (bits 0, 1 and 2) unless the devices' own contact strips are changed.

**Run.** `signoff extract signoff/bank.toml bank -D merged=`, then layout/fingers.py and `signoff run signoff/bank.toml`. The Cw lines between xaK and xbK in the merged netlist were summed.
