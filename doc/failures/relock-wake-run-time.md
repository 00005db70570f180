# Relock: the wake runs passed their time bound in a whole CI run

**Failure.** In the clean-clone CI run of commit 6f78e32 (2026-12-24) the high-mode wake run of the relock bench ran past its 15-minute bound at tt, ss and ff, so the model bench exited with an error at every corner and every model row went without a figure (spec 94 of 104 items, SIGNOFF FAIL). The low-mode wake runs finished in 13 to 14 wall minutes on 362 to 437 CPU-seconds.

**Cause.** The wake run is the whole IP at the corner with the logic in d_cosim, 150 ns of which about 107 ns have the tank running, at steps near 2 ps. Alone on the machine the high-mode run at tt took 422 CPU-seconds and 427 wall seconds (scratch copy of that run's deck, 2026-12-24). In a whole CI run about 16 simulations share the 8 cores, and each run takes two to three times its CPU time in wall time, so the 15-minute bound, set from single-bench runs, had no margin.

**Fix.** The wake runs are bounded at 40 minutes and the model bench at 90, as the loop benches are. A relative tolerance of 3e-3 in place of the default halved the high-mode run's CPU time (208 CPU-seconds, same deck), but its record was lost and the figures were not compared, so it is not used. A 12 ps step cap with that tolerance stopped on a too-small step at 82 ns.

**Left open.** The wake runs cost about 7 CPU-minutes for each mode and corner, twice over because the fault that moves a model row reruns the model bench at every corner. The CPU budget of the architecture (model bench 16 CPU-minutes, the rest 14) can't hold them as they are; ci_cost stays on signoff/pending.
