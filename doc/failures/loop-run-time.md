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

## Second failure: CI over its CPU budget, loop benches past their limit again

**Failure.** The clean-clone CI run of the earlier session's last commit took 66.4 wall minutes and 411.1 CPU minutes and ended SIGNOFF FAIL: the loop benches passed their 30-minute limit, and the fault bias_pump_reference_doubled could not be judged because bandwidth_high_limit gave no value at one corner without the fault.

**Cause.** signoff gives a command bench one core, but the osc bench ran three ngspice processes at once and the model, spur and loop benches two each, so up to 20 simulations shared 8 cores. Every run then took two to three times the CPU time that it takes alone: the settling run of loop_high at tt took 840 CPU seconds in that load and 194 alone (at a 100 ps largest step, below). The settling run's 20 ps largest step and the oscillator decks' default sparse solver added to it, and every spur mismatch sample repeated the whole bench although its one row needs the high-mode spur alone.

**Fix.**

1. One simulation at a time in the spur bench, two in the osc, model and loop benches.
2. KLU (`.option klu`) in every transient deck of the oscillator level, the divider and the chain, and in the settling run; not in .noise decks, which KLU breaks. Once the bias block with its bandgap reference entered the oscillator, chain and loop decks, KLU's operating point failed at some points (singular matrix in the reference's amplifier during gmin stepping) while the default solver converged and ran an oscillator deck in 12 s against 14 s. KLU was then kept in the divider decks alone.
3. The settling run's largest step is 100 ps in place of 20 ps (judged tail 4.5 ps against 4.0 ps at tt, high mode).
4. The divider decks take a 4 ps largest step; the model bench's oscillator points are the osc bench's quick points (10 ns and 13 ns).
5. A spur mismatch sample run (SIGNOFF_SEED set) measures the high-mode spur alone.

| Run (2026-12-22, schematic) | Wall | CPU |
|---|---|---|
| osc at tt, `signoff sim`, machine otherwise idle | 2.9 min | 6.9 min |
| spur at tt with its five samples, idle | 2.0 min | 9.1 min |
| loop_high at tt, beside model and loop_low | 5.2 min | 9.8 min |
| loop_low at tt, beside model and loop_high | 4.8 min | 8.9 min |
| whole `signoff run signoff/regainclock.toml`, working tree | 25.1 min | 151.1 min |

In the whole run the longest bench runs were loop_high at tt (11.5 min of its 30), loop_high at ff (11.1 min) and the model bench at tt (10.2 min of its 20, one simulation at a time then; it now runs two).

**Run.** Each bench through `signoff sim signoff/regainclock.toml BENCH --corner tt`, and the whole run through `signoff run`, timed with GNU time; run times from the run folders' first and last files.
