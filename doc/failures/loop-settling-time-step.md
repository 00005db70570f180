# Loop: settled phase error moved with the time step

**Failure.** The settling run with the behavioural oscillator gave a settled phase error of -28.5 ps with a largest time step of 20 ps, and -34.5 ps with 50 ps. A shorter rerun from the same start gave -55.6, -55.4 and -49.5 ps at 1.5 us with 10, 20 and 40 ps steps.

**Cause.** Between reference edges the run is quiet, so the step grows to its limit, and the behavioural feedback edge has no breakpoint of its own. At 40 ps and above the detector's up and down pulses (about 180 ps wide) are resolved by too few points, and the pump's charge per cycle shifts.

**Fix.** The largest step is held at 20 ps, which agrees with 10 ps to 0.2 ps. The 3 us run then takes about 5 minutes at tt.

**Run.** Settling deck of benches/loop.py in high mode at tt, rerun by hand with 10, 20, 40, 50 and 100 ps steps.
