# Loop: loop_high and loop_low past their 30-minute limit

**Failure.** In a clean-clone CI run, loop_high and loop_low at tt passed their 30-minute limit inside the ten-cycle run, so every lock, count, correction and power row gave no value. The serial path was the oscillator fit (6 minutes), the behavioural settling run (17 minutes, 3 us at a 20 ps largest step), the pre-run (5 minutes) and the ten cycles (about 7 minutes).

**Cause.** The transistor chain waited for the settling run, although in lock every filter node sits at vtune and the chain needs nothing from it. The chain also ran the start of the whole IP two or three times: a free run at the fit's lock point, a pre-run from the corrected point, and the ten-cycle run, each with its own 30 ns warm-up. A transient of the whole IP advances about 2.5 ps a step under the truncation-error control, whatever the largest step, so its cost is set by the simulated time.

**Fix.**

1. The transistor chain starts as soon as the preset code and three tuning points near the lock point are known (two rounds of two oscillator runs), and the last tuning point, the settling run and the model's block runs go beside it.
2. The pre-run is the warm-up of the ten-cycle transient itself. ngspice runs on a pipe, stops at 30.2 ns, the feedback edges so far place the reference 50 ps ahead of a coming feedback edge and release the detector 1 ns before it, and the same transient goes on to the tenth edge. With the fit matching the whole IP (see the note on the fit), no second pre-run is needed.
3. The settling run lasts 2.5 us and judges its last 0.5 us, from the measured lock times (see the note on the slow tail), in place of 3 us. The runs in the table used 2 us or less, so the 2.5 us run adds about 3 minutes to the settling branch, which then sets the bench's time.
4. The tuning curve has four points in place of five.

The runs below were made on the shared 8-core machine with a load average of 8 to 10.

| Run | Corner | Wall | CPU |
|---|---|---|---|
| loop_high, first version (two pre-runs, 1.5 us settling) | tt | 20.7 min | 28.5 min |
| loop_high, one pre-run, 1 us settling | tt | 14.6 min | 23.1 min |
| loop_high, 1.5 us settling | tt | 14.5 min | 23.8 min |
| loop_low, 2 us settling | tt | 14.4 min | 23.9 min |
| loop_high, 2 us settling | ff | 13.2 min | 23.8 min |
| loop_high, 2 us settling | ss | 11.7 min | 19.4 min |
| loop_high, 2 us settling | tt | 11.4 min | 21.1 min |
| loop_low, 2 us settling | ss | 12.6 min | 19.4 min |

**Run.** loop_high and loop_low through `signoff sim`, timed with the shell's time.
