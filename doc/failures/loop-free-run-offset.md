# Loop: transistors not in lock at the settled vtune

**Failure.** The first ten-cycle run in high mode at tt started from the settled filter voltages (vtune 0.489 V) with a feedback period of 4.865 ns, 2.8 % fast. The 52 ps starting error grew to 1.2 ns in ten cycles and correction_pct read -2225 %.

**Cause.** The behavioural oscillator is fitted to the oscillator bench, which then biased the varactor gates at 0.8, 1.0 and 1.2 V from ideal sources, while the bias block in the whole IP gave 0.45, 0.60 and 0.75 V. With the bias block's voltages on the oscillator bench the frequency rose from 6.360 to 6.531 GHz. Loading the tank buffer with the divider and driver, and feeding vtune through the filter, moved it by 0.07 % at most.

**Fix.** The bias block now gives the oscillator bench's varactor biases. Because a small disagreement is enough to spoil ten cycles (0.1 % drifts 5 ps a cycle), the bench runs the transistors once at the fit's lock point, moves every filter node by the vtune step that puts them in lock, and prints the disagreement as free_run_pct. It was 0.77 % in high mode at tt right after the bias change and 0.09 % with the later block revisions.

**Run.** loop_high at tt through the signoff sim command, and scratch oscillator-bench transients at code 3 and vtune 0.49 V with ideal and bias-block biases.
