# Loop: settled phase error held by a static offset

**Failure.** The settling run in high mode at tt (code 3, trim 2) settled with the feedback edge 51 to 56 ps ahead of the reference edge at the detector inputs, against 20 ps for the settled phase error. The error was steady over the last microsecond, so it is an offset and not a slow transient.

**Cause.** The detector and pump do not deliver zero net charge at zero phase error. Fed with two clocks of equal phase, detector, pump and filter gave a net charge of 18.6 fC a cycle into the filter, 62 ps of pump current, and the charge crossed zero with the feedback clock about 45 ps early. In lock the loop sets the phase error to that offset.

**Fix.** In the pump, not in the loop. The pump's up output switch was driven from a NAND and its down output switch from a slower NOR, so the up switch carried charge for about 50 ps longer than the down switch (see the note on the pump's output switch drivers). Both sides now start from the same NAND and switch their replica ahead of their output, and the matching loop's capacitor was raised to 4 pF because it rang at ff (see the note on the matching loop at the fast cold corner). The settled vtune and the behavioural model were checked apart before the fix: with a 10 ps time step the offset stayed the same to 0.2 ps.

The spur bench gives the following zero-charge offsets (fb ahead of ref is negative). Before the fix it printed the search run nearest zero charge, and now it prints the zero of a line through the search's runs, or one step by the pump current when the first run is already close.

| Corner | Mode | Before | After |
|---|---|---|---|
| tt | high and low | -47 ps (trim 2) | -1.9 ps (trim 2) |
| ss | high and low | -59 ps (trim 2) | +1.0 ps (trim 2) |
| ff | high | -35 ps (trim 2) | -1.6 ps (trim 2) |
| ff | low | -35 ps (trim 2) | -1.9 ps (trim 3) |

The settling run of the loop has not been repeated with the new pump.

**Run.** loop_high at tt through the signoff sim command, and the lock deck of the spur bench at 0 and -51 ps offset, at trim 3, in a scratch folder. After the fix, the spur bench at tt, ss and ff with no mismatch samples.
