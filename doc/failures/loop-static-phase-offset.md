# Loop: settled phase error held by a static offset

**Failure.** The settling run in high mode at tt (code 3, trim 2) settled with the feedback edge 51 to 56 ps ahead of the reference edge at the detector inputs, against 20 ps for the settled phase error. The error was steady over the last microsecond, so it is an offset and not a slow transient.

**Cause.** The detector and pump did not deliver zero net charge at zero phase error. Fed with two clocks of equal phase, detector, pump and filter gave a net charge of 18.6 fC a cycle into the filter, 62 ps of pump current, and the charge crossed zero with the feedback clock about 45 ps early. In lock the loop sets the phase error to that offset.

**Fix.** Made in the pump, whose output switch drivers now give equal up and down windows (see the note on the pump's output switch drivers). The settling run with the revised pump settled between -7.9 and -8.3 ps in high mode and within 5.5 ps in low mode at tt. A 10 ps time step moved the settled error of the earlier run by 0.2 ps only, so the offset was in the circuit and not in the bench.

**Run.** loop_high at tt through the signoff sim command, and the lock deck of the spur bench at 0 and -51 ps offset, at trim 3, in a scratch folder. After the fix, the spur bench at tt, ss and ff with no mismatch samples.
