# Logic: wake released the divider two cycles late

**Failure.** On wake from standby the oscillator ran 18 reference cycles before the divider reset was released, against the 16 cycles of the wake sequence.

**Cause.** The wake path went from the 16-cycle run-up through the alignment state of the search path, which holds the divider and detector in reset for 2 more cycles before the loop closes.

**Fix.** A wake now goes from the run-up straight to the closed loop, so the divider release, the detector enable and the pump enable fall on the reference edge that ends the 16th cycle. The next run of the standby case counted 16 cycles, with no preset and no search.

**Run.** cocotb case standby_wake at tt, on a development fit file outside the project.
