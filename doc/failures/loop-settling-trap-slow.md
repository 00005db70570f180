# Loop: settling run stopped at the slow corner

**Failure.** The settling run stopped at ss (1.14 V, 125 C) with "Timestep too small" on the branch of the detector's supply, at 217 ns in high mode and at 1.34 us in low mode. The same decks ran to the end at tt and ff.

**Cause.** Trapezoidal integration rang on a fast edge inside the TSPC detector at the slow, hot corner, and the step control shrank the step without end. A scratch copy of the high-mode deck ran past the failure with the largest step cut from 20 ps to 5 ps, at four times the run time, and also with Gear integration at the same step.

**Fix.** The settling deck uses Gear integration. It holds the behavioural oscillator and divider and no resonator, so Gear's numerical damping changes nothing that the run measures. The ten transistor cycles keep trap, because they do contain the tank.

**Run.** loop_high and loop_low at ss through `signoff sim`, and scratch copies of the high-mode settling deck to 260 ns with trap, Gear, and trap at a 5 ps largest step.
