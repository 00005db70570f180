# CI: the whole run far past its time and CPU

**Failure.** A clean-clone CI run of commit 43c5ff5 on the project's CI machine did not finish within
its 120-minute limit. On this machine a clean-clone run of the same tree was stopped at 73 minutes
with the faults not yet begun. The CPU seconds that each ngspice run of that stopped run logged add up
to 397 minutes before the loop benches' settling and ten-cycle runs, which log none:

| bench (corner) | CPU minutes logged | runs | wall minutes |
|---|---|---|---|
| osc (tt, ss, ff) | 53.8, 70.7, 73.7 | 66, 91, 90 | 41, 54, 57 |
| model (tt, ss, ff) | 29.2, 26.2, 27.7 | 45, 31, 30 | 35, 38, 35 |
| spur (tt, ss, ff; five tt samples) | 12.7, 13.1, 5.2; 37.4 | 14, 14, 8; 32 | 15, 16, 7; 8 to 19 each |
| loop_high, loop_low (fits and model runs only) | 7.2 to 8.9 each | 6 each | 20 to 33 |

About 16 simulations shared the 8 cores, so each run's CPU time was also about 1.5 times its time
alone: one oscillator run took 40.9 s there and 25 to 39 s alone (scratch runs, 2026-12-23).

**Cause.** Four things, measured in scratch runs at tt on 2026-12-23:

1. Every oscillator frequency run held the bias block, whose bandgap, timer and mirrors are 65 of
   the deck's 150 transistors and only hold DC outputs in a run of tens of nanoseconds.
2. The whole IP costs 13.5 CPU-seconds a simulated nanosecond (12 ns of the ten-cycle deck in 162 s;
   3.6 Newton iterations a time point, 6.2 ms of device evaluation an iteration). The charge pump is
   196 of its 530 transistors and the detector 52. A loop bench's ten-cycle run of 91 ns therefore
   takes about 20 CPU-minutes, and loop_high at tt took 41.5 CPU-minutes in all (signoff sim,
   2479 s user): five fit runs 5.5, the 2.5 us settling run 11.0 (lock came at 447 ns), the ten cycles
   the rest.
3. The frequency of a started oscillator creeps for tens of nanoseconds: at tt, high mode, code 0,
   0.35 V it read 6.4367 GHz at 4 ns, 6.4408 at 10 ns and 6.4456 at 29 ns, still moving. This
   note first named the secondary driver's and the tank buffer's coupled gates as the cause; a
   later scratch run held those gates at their bias and the creep stayed, and the cause is the
   secondary driver's tail gate line and the primary varactor gates
   (doc/failures/osc-start-creep.md). Runs are long because of this creep, and the figures of the
   10 ns runs sit about 0.1 % below the frequency reached after 30 ns.
4. A planted fault reruns the model bench at every corner.

**Fix (this change).**

- Frequency runs of the osc, model and spur benches and the loop benches' fit runs solve the
  operating point of their own deck, bias block included, and drive the oscillator level from
  sources at the block's output currents and tap voltages (`regainclock/oscillator.py`,
  `operating_bias`, `stand_in`). The frequency agreed with the whole deck to 5.4 ppm (high mode) and
  8.8 ppm (low mode), and a loop fit point read 6.4231 GHz both ways (high mode, code 2, 0.60 V),
  at 50.7 in place of 66.5 CPU-seconds. The noise, supply and tuning-path decks keep the bias block.
- The crossing rows' runs and the model bench's tuning points are brief (6 ns high, 12 ns low in place
  of 10 and 20): their figures are slopes between points of one code, and the creep is common to them.
  At tt, high mode, code 0, 0.35 V a brief run read 0.035 % below the quick run.
- The high-mode settling run was cut to 1.5 us (it locked at 392 to 447 ns at tt), and the CI run
  below ran so; loop_high at ss then locked inside the judged tail and read 2500 ps (signoff sim
  after the CI run), so both modes are back at 2.5 us.
- The loop benches are listed first, so the longest runs start first.

**Runs after the change** (signoff sim, schematic, 2026-12-23, with two or three other benches on
the machine): osc at ss 33.3 CPU-minutes and 11.3 wall (was 70.7 CPU), every crossing row met;
model at tt 25.8 CPU-minutes, of which the jitter and tuning-path runs that only tt makes are about
13; loop_low at tt 30.4 CPU-minutes and 18.8 wall.

**Whole CI run of the change** (clean clone of commit 0b211b4, empty HOME, this machine,
2026-12-23): 79.5 wall minutes and 524.7 CPU-minutes, SIGNOFF FAIL. Wall minutes of each bench
run from its files' times, and the CPU minutes that its ngspice runs logged (the loop benches'
settling and ten-cycle runs log none; alone they are about 11 and 20 CPU-minutes in high mode):

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 21.6 wall, 30.9 CPU | 24.0, 35.3 | 25.2, 36.5 |
| model | 29.2, 28.9 | 23.1, 15.4 | 14.7, 13.0 |
| spur | 12.9, 11.4 (samples 5.1 to 12.5 wall, 29.8 CPU in all) | 13.9, 12.0 | 19.0, 10.9 |
| loop_high | 29.2, 18.2 logged | 29.4, 19.1 | 35.7, 25.0 |
| loop_low | 34.6, 24.1 logged | 31.4, 22.2 | 29.2, 20.6 |
| chain | 5.2 and 2.7 (two runs) | 5.2 and 2.2 | 3.7 and 2.6 |
| divider, driver, pump | 4.0, 0.9, 0.6 | 3.0, 0.6, 0.5 | 3.3, 0.7, 0.8 |
| logic | 4.8 (no corner) | | |

The three faults took 17.4 wall minutes after the main run and were all caught. The osc bench fell
from 198 to 103 logged CPU-minutes and the model bench from 83 to 57. Two failures of that run:

- Every loop_high ten-cycle run was killed by the bench's own 25-minute limit on one ngspice
  session: beside five other loop runs it needed more. Mended after the run: the session limit is
  now 80 minutes and the settling run's 60, inside the bench's 90. Checked by no run yet.
- At ff (-40 C) the spur bench's low-mode detector decks failed their operating point (the
  bandgap's HBT model returned NaN in gmin stepping, then source stepping failed inside tran; the
  same deck solved in a plain op). `.option gminsteps=100` in those decks let the ff run through
  with every spur row met (signoff sim at ff), but then the decks at ss (125 C) failed theirs, so
  it was taken out; the ff rows stay open. A failed dwell run now leaves the search at the pins'
  guess, as a garbled one did.

**Second change** (commit 5d69bbc, measured in scratch runs and signoff sim at tt, ss and ff on
2026-12-23):

- The detector decks, the static pump deck and the model's reset deck run on sources at the bias
  block's operating point, and the settling run likewise (pump reference and vmid): the block only
  feeds the pump there. This also mended the ff and -40 C operating points
  (doc/failures/spur-cold-operating-point.md); the model bench's static sweeps at ff had taken
  200 CPU-seconds with the block in them.
- In the CI run below every frequency run with the resonator outside the loop bench ran at
  trtol=14: at the default, the tank's truncation error and not the largest step set a median
  step of 1.9 ps, and trtol=14 took 7293 in place of 9550 time points and 38.1 in place of 46.5
  CPU-seconds, 0.048 % lower in frequency. It moved the slopes that rows judge, though, and one
  way: the Kvco code's five quick runs in high mode at tt read a spread of 23.12 % at trtol=3,
  22.86 % at the default and 22.47 % at trtol=14 (scratch runs and osc bench, 2026-12-24; the
  21.42 % that this note first gave for the default came from a run with brief Kvco points), so
  after that run every run is back at ngspice's default, which costs the osc, model and spur
  benches' frequency runs about a fifth more than the table below. The loop bench never
  took it: with trtol=14 its ten-cycle correction moved from 69.23 to 73.24 % and its drift from
  -22.8 to -18.0 ps at tt, and the settling run's phase errors moved by up to 50 ps in its first
  0.6 us (scratch runs).
- The osc bench's grid points are brief runs, except the band-edge runs (long) and the Kvco code's
  five points. In the CI run below those five were brief too; they are quick again after it, as
  the spread rows judge slopes near their limit (brief and quick runs read the spread 0.05 to 0.3
  points apart).
- The settling run goes on in pieces of 0.25 us and ends once lock lies 1 us before its end, or at
  2.5 us: at tt in high mode it ended near 1.5 us; at ss, where high mode locked at 1.68 us, it ran
  the whole 2.5 us.
- The spur bench's run at a row's own temperature (ss at -40 C) measures the detector's overlap
  alone, which is all that detector_reset_long_slow_cold judges there.
- The loop bench's pieced sessions now log their CPU seconds as the other runs do (after the CI
  run below, so its loop figures leave out the settling and ten-cycle runs).

**Whole CI run of the second change** (clean clone of commit 5d69bbc, empty HOME, this machine,
2026-12-23): 57.3 wall minutes and 393.4 CPU-minutes, SIGNOFF OPEN (was 79.5 and 524.7, FAIL). The
spec check took 44.9 minutes and the three faults 11.8 more, all caught. Wall minutes of each bench
from its files' times, and the CPU minutes that its ngspice runs logged:

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 12.9 wall, 17.2 CPU | 16.1, 22.9 | 15.3, 21.4 |
| model | 25.0, 24.3 | 17.9, 12.1 | 6.4, 7.3 |
| spur | 9.4, 7.7 (five samples 4.1 to 4.5 wall, 12.9 CPU in all) | 9.7, 7.8; at -40 C 3.9, 7.3 | 9.5, 7.7 |
| loop_high | 22.2, 8.4 logged | 22.6, 5.2 | 22.4, 8.7 |
| loop_low | 22.9, 9.1 logged | 20.6, 8.7 | 20.5, 7.5 |
| chain | 2.5 and 4.9 (two runs) | 0.1 and 4.4 | 0.1 and 0.1 |
| divider, driver, pump | 3.0, 0.7, 0.6 | 2.8, 0.7, 0.6 | 3.4, 0.6, 0.8 |
| logic | 4.9 (no corner) | | |

The bias fault reran the model bench at every corner for 41.2 logged CPU-minutes. Of the 393.4
CPU-minutes, 242.0 were logged by ngspice runs; most of the other 151 are the six settling and
ten-cycle runs (alone, about 5 to 11 and 13 to 20 CPU-minutes each), the deck benches, the logic's
simulators and signoff itself. Every bench now ends within half of its minutes limit.

**Third change** (commits 4e8e0a2 and 7cea97b, 2026-12-24):

- The oscillator's frequency runs solve one operating point of the bias block for each mode,
  vtune and set of conditions, not one for each code: the block's outputs read the same to
  eleven digits at codes 0, 3 and 7, and the osc bench at tt printed the same figures with 90 in
  place of 132 runs, 10.1 in place of 11.1 CPU-minutes (signoff sim).
- Tried and not taken: a 10 or 20 ps largest step in place of 5 ps in the detector decks moved the
  zero-charge offset by 0.9 to 1.5 ps at tt, and 50 ps garbled the dwell run; a looser truncation
  control moves the Kvco spread one way (23.12, 22.86 and 22.47 % at trtol 3, 7 and 14); a
  shorter warm-up of the ten-cycle run waits for the oscillator's start to settle (the core's tail
  line and the coupled gates still move the frequency 0.3 % over the first 30 ns in low mode).
- The loop bench gained one fit run (the centre with the varactor gates started where the
  oscillation leaves them, doc/failures/loop-varactor-gate-start.md).

**Whole CI run of the third change** (clean clone of commit 7cea97b, empty HOME, 2026-12-24, on
a machine that ran the same benches about twice as fast as the earlier one: the osc bench at tt
took 10.0 CPU-minutes against 17.2, the model bench 11.8 against 24.3): 33.2 wall minutes and
207.2 CPU-minutes, SIGNOFF OPEN, with 93 of 104 items passed and every fail on signoff/pending.
The spec check took 26.4 minutes and the three faults 6.5 more, all caught. Every ngspice run now
logs its CPU seconds, the loop benches' pieced sessions included:

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 7.3 wall, 10.0 CPU | 8.7, 12.4 | 9.1, 12.8 |
| model | 12.0, 11.8 | 8.4, 5.6 | 3.4, 3.7 |
| spur | 4.4, 3.7 (five samples 2.0 to 2.4 wall, 6.4 CPU in all) | 4.6, 3.7; at -40 C 2.1, 3.9 | 4.5, 3.7 |
| loop_high | 19.1, 19.1 | 14.5, 16.7 | 14.5, 15.6 |
| loop_low | 11.6, 12.8 | 12.1, 12.3 | 12.0, 14.1 |
| chain | 1.4 and 2.0 wall (two runs) | 1.0 and 1.9 | 1.3 and 2.1 |
| divider, driver, pump | 1.6, 0.3, 0.3 wall | 1.3, 0.4, 0.3 | 1.5, 0.3, 0.3 |
| logic | 1.8 wall (no corner) | | |

The bias fault reran the model bench at every corner for 22.8 CPU-minutes (12.6, 6.2 and 4.0).
The runs above log 191.1 of the 207.2 CPU-minutes: the loop benches 90.6, the osc bench 35.2,
the model bench 21.1 and its fault 22.8, the spur bench 21.4; the deck benches, the logic and
signoff itself the rest. Every bench ended within half of its minutes limit, loop_high at tt
the longest at 19.1 of 90.

**Rerun** (clean clone of commit 3322d53, which changes no simulation, on the same machine an hour
later): the same runs gave the same figures, 93 of 104 items, faults 3 of 3, but every run took 25
to 50 % more CPU time (osc at tt 14.8 against 10.0 CPU-minutes, loop_high at tt 22.5 against 19.1),
and the whole run took 40.7 wall minutes and 261.6 CPU-minutes, past both bounds. Every bench still
ended within half of its minutes limit (loop_high at tt 22.1 of 90).

**With the drawn blocks** (clean clones of commits 65b60ba and 793c117, 2026-12-24): the bank and
the secondary driver simulated as their extracted netlists with merged fingers add no device to
any run, and the runs cost what they did: osc 14.7, 18.5 and 18.9 CPU-minutes at tt, ss and ff,
loop_high 19.0, 16.8 and 17.8, loop_low 15.7, 14.4 and 15.3, model 16.4, 8.2 and 5.3 and its bias
fault 23.0, spur 4.8 at each corner with 8.3 for the five samples and 4.1 at -40 C, in the run of
commit 793c117. That run took 37.3 wall minutes and 250.6 CPU-minutes, and the one of commit
65b60ba 42.2 and 277.8 with the same runs, so the machine's speed still moves the whole by up to a
third. Drawing and extracting both blocks takes under a minute. Every bench ended within half of
its minutes limit, loop_high at tt the longest at 18.1 of 90.

**With the flow, relock and cold start** (clean clones of commits 6f78e32, 20c3d23 and a99d33c,
2026-12-24 and 2026-12-25). The model bench now runs relock (a 100 us standby run and a 150 ns wake
run of the whole IP with the logic in d_cosim, in each mode) and cold start (the logic on its plant),
and the flow and logic benches run beside the rest:

- Commit 6f78e32: the high-mode wake runs passed their 15-minute bound at every corner, the model
  bench gave no figure, and the spec check passed 94 of 104 items in 2451 s, SIGNOFF FAIL
  (doc/failures/relock-wake-run-time.md).
- Commit 20c3d23: 48.7 wall minutes and 325.2 CPU-minutes, SIGNOFF FAIL: relock missed at ss
  (1.55 us) and two faults crashed their benches (doc/failures/ci-fault-runs-crash.md), so the
  faults took only 10.2 minutes.
- Commit a99d33c: 56.5 wall minutes and 360.0 CPU-minutes, SIGNOFF OPEN, with 99 of 104 items and
  every fail on signoff/pending. The spec check took 36.7 minutes and the three faults 18.9 more,
  all caught. Wall minutes of each bench from its files' times, and the CPU minutes that its ngspice
  runs logged:

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 12.0 wall, 15.1 CPU | 14.7, 18.9 | 15.2, 19.4 |
| model | 29.7, 33.2 | 24.3, 23.6 | 23.0, 21.8 |
| model, the fault's rerun | 12.7, 26.8 | 9.8, 19.3 | 9.0, 16.4 |
| spur | 5.6, 4.3 (five samples 2.4 to 2.8 wall, 7.2 CPU in all) | 5.6, 4.3; at -40 C 1.8, 3.4 | 5.5, 4.4 |
| loop_high | 23.1, 19.3 | 21.4, 18.8 | 19.9, 18.1 |
| loop_low | 16.6, 14.8 | 15.6, 14.6 | 11.6, 13.6 |
| chain | 0.9 and 1.7 wall (two runs) | 0.8 and 1.5 | 0.8 and 1.5 |
| divider, driver, pump | 0.8, 0.2, 0.2 wall | 0.9, 0.3, 0.2 | 1.1, 0.2, 0.3 |
| logic, flow | 5.8 and 5.0 wall (no corner) | | |

**With the bias bench** (clean clone of commit 8426d7e, 2026-12-25): 55.0 wall minutes and 353.2
CPU-minutes, SIGNOFF OPEN, with 100 of 108 items and every fail on signoff/pending; the spec check
took 35.9 minutes and the three faults 17.8, all caught. The bias bench's five runs logged about 2.2
CPU-minutes and its longest corner 1.2 wall minutes of its 10. The others ran as in the run of
commit a99d33c:

| bench | tt | ss | ff |
|---|---|---|---|
| osc | 12.5 wall, 15.9 CPU | 14.9, 19.4 | 15.4, 19.9 |
| model | 29.3, 32.8 | 24.8, 23.6 | 22.2, 21.1 |
| model, the fault's rerun | 11.4, 25.8 | 8.6, 18.0 | 9.1, 16.9 |
| spur | 6.0, 4.8 (five samples 2.7 to 2.9 wall, 7.6 CPU in all) | 6.1, 4.7; at -40 C 1.9, 3.4 | 5.9, 4.8 |
| loop_high | 21.6, 18.4 | 19.9, 17.9 | 19.4, 17.1 |
| loop_low | 16.4, 14.7 | 14.8, 13.8 | 10.5, 13.0 |
| bias | under 0.1 wall | under 0.1; at -40 C 1.1 | 1.2; at 125 C under 0.1 |
| logic, flow | 4.7 and 4.1 wall (no corner) | | |

Against the budgets of the architecture's section 7: loop benches 94.9 CPU-minutes against 65, osc
55.2 against 30, model 77.5 against 16, fault reruns about 61 against 15, spur 25.3 against 10.

The model bench grew from 29.9 to 78.6 CPU-minutes over the three corners, and its fault's rerun
from 23.0 to 62.5: the two wake runs of a corner took 13.9 (tt), 11.6 (ss) and 13.5 (ff)
CPU-minutes, and 9.8 to 11.1 again in the rerun. A relative tolerance of 3e-3 in the high-mode wake
deck at tt took 235 CPU-seconds in place of about 420 alone, but the run stopped on a too-small
step at 132 ns (scratch copy of the CI run's deck, 2026-12-25), so it is not used. The wall time
past 40 minutes comes from the model bench at tt (29.7 minutes, its wake runs last) and the faults'
rerun of it after the spec check. Every bench ended within half of its minutes limit.

**Still open.** The run of commit 8426d7e took 353.2 CPU-minutes and 55.0 wall minutes, past
both the 150 and the 40. The model bench and its fault's rerun are 39 % of it (138.2 logged
CPU-minutes), most of that the relock wake runs (the oscillator and divider levels and the bias block with the logic in d_cosim); the loop benches 27 % (94.9), in each the
transistor run of about 85 ns of the whole IP and the settling run; then the osc bench's 90 to 123
oscillator runs a corner (55.2). What would bring it down, in the order of what it saves: a wake
run whose oscillator settles within the run-up (doc/failures/relock-gate-kick.md), so that its
110 ns before the detector's first comparison could shorten; a start of the oscillator that settles within a few nanoseconds (the core's tail line,
the secondary driver's tail gate line and the coupled gates), which would let the transistor run's
30 ns warm-up and every frequency run shorten; a fault that moves a model row and reruns less of
the model bench; a leaner charge pump and detector (the pump is 196 of the whole IP's 530
transistors); and the tuning-path sensitivity runs on the stand-in.

**Run of commit a5fca55.** The secondary driver's tail filter and the varactor gates' hold added two oscillator-level start runs a corner to the osc bench (about 170 ns each at 3 ps steps, 12.6 to 13.9 CPU-minutes a corner), and relock's wake runs now start with the core running. The clean-clone run took 493.1 CPU-minutes and 80.3 wall minutes (spec 52.8, faults 26.5). Its ngspice runs logged loop_high 60.7, loop_low 50.1, osc 121.2, model 110.6 (the relock wake runs 61.0 of it), the model fault's rerun 78.7, spur 27.0 and bias 2.9 CPU-minutes. The benches took a fifth to a third more CPU time than the same decks in signoff sim alone the same morning (loop_high at tt 22.5 against 18.6 CPU-minutes, osc at tt 36.8 against 26.9), so the machine was loaded or slower. The osc bench ended 31, 33 and 36 minutes after its start at tt, ss and ff, past half of its 60-minute limit, and the model bench 39 to 42 of its 90. The osc bench submits its two long start runs after its other runs; submitted first, they would no longer finish last. The shorter warm-ups that the driver's fast start allows (the ten-cycle run's 30 ns, the osc bench's frequency runs) were not tried in this work.

**Run of commit 69546c6** (2026-12-26, on a machine that ran the same decks about two and a half
times as slowly as the one of 2026-12-25). KLU in the transient decks of the oscillator and the
whole IP, and the pump fault tried on the bandwidth limit at tt alone, so that its rerun simulates
the model bench at one corner (doc/failures/ci-run-time-outs-under-load.md, second fix). The
clean-clone run took 976.8 CPU-minutes and 144.2 wall minutes (spec 116.5, faults 24.9, against
42.1 for the faults in the run of commit ebbd76f on the faster machine). Its ngspice runs logged
osc 235.3, model 220.0 (relock wake runs 108.0), loop_high 124.3, loop_low 107.1, spur 75.1 and
bias 7.0 CPU-minutes in the spec check, and 76.0 in the model fault's rerun.

**Run of commit 16c5a95** (2026-12-26, a machine of the same kind, not compared deck for deck). One ngspice run a core over
every bench, served in order with the longest runs first, and the pump reference fault caught by
the bias bench at tt (doc/failures/ci-run-time-outs-under-load.md, third fix). The clean-clone run
took 550.4 CPU-minutes and 84.3 wall minutes (spec 71.5, faults 10.6), against 976.8 and 144.2 for
commit 69546c6. Its ngspice runs logged osc 150.2, model 131.8 (the relock wake runs 71.7: a
high-mode one 787 to 1117 CPU-seconds, a low-mode one 401 to 528), loop_high 66.3, loop_low 59.3
(the ten-cycle runs 416 to 850 CPU-seconds each), spur 63.3 and bias 5.6 CPU-minutes in the spec
check, the osc bench's two start runs 443 to 587 CPU-seconds each; the faults' reruns were the bias bench and the pump deck at their rows' corners and the logic
bench.
The run of commit 884ffb2, with the same decks, took 594.0 CPU-minutes and 90.4 wall minutes (spec
77.3, faults 11.1): osc 142.1, model 152.1, loop_high 85.3, loop_low 71.0, spur 60.6 and bias 4.7.
