# CI: a whole run failed on the model bench's greatest bandwidth row

**Failure.** The clean-clone CI run of commit 59f59fb on the project's CI machine ended SIGNOFF FAIL
after 116.6 wall minutes (696.4 CPU-minutes): the spec check failed, and the fault
bias_pump_reference_doubled could catch nothing because its row, bandwidth_high_limit, failed
without the fault too. The end of that run's output was all that could be read; it did not say which
corner or run failed. The model bench at commit 59f59fb is the one of commit ebbd76f, whose own
clean-clone run on this machine passed with the greatest bandwidth 5.83, 5.18 and 6.59 MHz against
7 MHz, so a figure that moved is not the likely cause; a model bench that stopped at one corner
takes every row of that corner with it, bandwidth_high_limit included.

**Cause (most likely; not seen in that run's logs).** Each ngspice run had a wall-clock limit of its
own, set at about twice its time in earlier CI runs, and a loaded machine passes that. In the
clean-clone run of commit ebbd76f on this machine, eight benches and their workers shared the 8
cores for the whole spec check, and the longest runs took about twice their CPU time in wall time
(run folders' file times):

| run | CPU minutes | wall minutes | its own limit |
|---|---|---|---|
| relock wake, high mode, model bench at tt | 14.9 | 30.5 | 40 |
| oscillator wake, high mode, osc bench at tt | 6.9 | 16.4 | 20 |
| supply tone, model bench at ss | 4.7 | 12.0 | 20 |
| ten cycles, loop_high at tt | 14.1 | 27.9 | 80 |
| both cocotb runs, logic bench | not logged | 12 | 20 |

The CI machine's spec check took about 73 wall minutes against this machine's 64, so the wake runs
were near or past their limits there. Alone on this machine the high-mode wake deck of that run took
16.8 CPU-minutes (scratch run, 2026-12-26); with reltol 2e-3 14.3 and with KLU 15.0, so neither
option was taken.

The first clean-clone run of this fix on this machine (commit ef178bb, 2026-12-26) still failed
the same rows at ss: the supply tone run, whose limit of 15 minutes was passed as a bare number and
so was missed by the change, ran past it beside 20 other simulations on the 8 cores; the jitter
runs' limits of 5 to 20 minutes and the tuning-path runs' 10 were passed the same way. That run was
stopped in its faults.

**Fix.** One run's clock is now a guard against a hung ngspice only, 90 minutes for every run and
session (`regainclock/sim.py`, HANG_MINUTES; no caller passes a limit of its own), and 40 minutes for the logic bench's cocotb runs
inside its 45: each deck's work is bounded by its stop time and steps, and each bench's minutes in
the signoff configuration stay the time limit that judges. The
model bench starts each mode's standby and wake runs as soon as that mode's frequency points give
its lock point, in place of after the whole fit, the detector's zero-charge offsets and the trim
table's check; the relock figures are the same function of the same runs.

**Runs of 2026-12-26 on a slower machine.** The next two clean-clone runs ran on a machine that
ran the same decks about two and a half times as slowly as the one of 2026-12-25: the osc bench's
high-mode wake run at tt took 1085 CPU-seconds in the whole run and 6.5 CPU-seconds a nanosecond
alone on an idle machine (scratch copy of the deck, stopped at 20 ns), against about 400 CPU-seconds
for the same deck in the run of commit a5fca55; /proc/stat showed no steal time.

- Commit 825d291: signoff stopped the osc bench at its 60 minutes at every corner, its grid
  unfinished; the run was stopped 65 minutes after its start. The wake and mode-change runs held
  two of the bench's three workers from the start (1085 and 966 CPU-seconds at tt), so the grid's
  44 brief and 10 quick runs went through one.
- Commit b9a0e2d, with the osc bench on four workers, its two start runs first, and the osc, spur
  and bias benches given 90, 60 and 20 minutes: the osc bench ended 74.7, 80.0 and 87.3 minutes
  after its start at tt, ss and ff (96.9, 106.3 and 116.1 CPU-minutes, 30 to 34 of them the two
  start runs), the spur bench 28.8, 37.3 and 28.5. signoff stopped the model bench at its 90 minutes
  at tt and ss: the high-mode relock wake run, started nine minutes into the bench, had not ended
  after 80 minutes (15 CPU-minutes in its first 47), while the low-mode one took 16.5 and 13.5
  CPU-minutes. Eight benches of two to four workers each shared the 8 cores (load average 21 to
  23), so one simulation got about a third of a core. The model bench at ff, started 49 minutes
  into the spec check, ended after 76 minutes with relock 0.745 us, as in the run of commit
  ebbd76f (its high-mode wake run 1887 CPU-seconds). The loop benches started 52 to 90 minutes
  into the spec check, as slots freed; at tt loop_high ended after 72 minutes and loop_low after
  58. The run was stopped 131 minutes after its start, its spec check unfinished and already
  failed.

**Where it stood after those two runs.** On such a machine the whole run needed well over CI's 120 minutes: the ngspice runs
of the spec check logged 679 CPU-minutes by 112 minutes into the run and 854 by its stop at 131
(osc 319.4; model 200.6 without the two unfinished high-mode wake runs at tt and ss; spur 80.0;
loop_high 127.0 and loop_low 127.3, four of their six benches unfinished), before the faults
rerun the model bench at every corner. A time limit cannot mend this.
The CPU time has to fall by about half: what is known of where it goes is in signoff/pending
(ci_cost) and in doc/failures/ci-whole-run-cost.md. The part of the two longest decks before the
core is enabled is small: alone on the idle machine, the high-mode relock wake deck of that run took
206 CPU-seconds for its first 45 of 190 ns (the whole deck 1887 at ff in the run), and the osc
bench's high-mode wake deck 196 for its first 44 of 164.5 ns (1085 at tt in the run), both scratch
copies stopped early; the oscillator running at 3 ps steps is the rest.

Solver options on the osc bench's high-mode wake deck at tt, each alone on the idle machine
(scratch copies of that run's decks, 2026-12-26), against 881 CPU-seconds as it stands:

| option | CPU-seconds | frequency at the end of the run-up | high_wake_error_pct |
|---|---|---|---|
| none (SPARSE, reltol 1e-3) | 881 | 6.375740 GHz | 0.0052 |
| KLU | 671 | +0.0025 % | 0.0030, against the settled run also on KLU |
| reltol 2e-3 | 592 | -0.044 % | not computed |
| KLU and reltol 2e-3 | 522 | -0.044 % | not computed |

The settled run (long, code 3 at 0.60 V) took 101 CPU-seconds and 86 with KLU, its frequency
0.0003 % apart. A looser reltol moves the frequency by nearly the start rows' whole 0.05 %, so it
stays out; KLU, 15 to 24 % off these two oscillator decks, is the next step to try over a whole
run, since it moves every oscillator figure a little and some rows lie close to their limits
(low_kvco_spread at tt, 14.79 % against 15 % in the runs of commits ebbd76f and b9a0e2d).

**Second fix (commit 69546c6).**

1. KLU (`.option klu`, `sim.KLU`) in the transient decks of the oscillator and of the whole IP: the
   oscillator's frequency, start and supply-pushing runs, the tuning-path step decks of the jitter
   estimate, the loop benches' fit, settling and ten-cycle runs, and the relock wake run. With
   every bench at tt run at once through `signoff sim` (schematic of the undrawn cells, a load of
   about 18 simulations on the 8 cores, 2026-12-26), the oscillator's long runs took 0.58 to 0.75
   of their CPU time in the run of commit b9a0e2d with each frequency within 0.003 %, the ten-cycle
   runs 0.60 and 0.66, the low-mode relock wake run 0.66, and the osc bench as a whole 0.65.
   Operating-point decks, the pump's and detector's decks and the jitter's .noise, impulse
   sensitivity and supply tone decks keep the default solver: in that trial, with KLU set for every
   deck, the bias block's operating point failed on the third spur mismatch sample (a singular
   matrix during gmin stepping; the same deck converged with the default solver), and ngspice
   refused the jitter bench's .noise decks ("Noise simulation is not (yet) supported with 'option
   KLU'"). The whole-IP and start decks that hold the bias block reached their first time point on
   KLU at ss and ff (scratch copies of the decks of the run of commit b9a0e2d).
2. The fault bias_pump_reference_doubled fails the new row bandwidth_high_typical, the locked
   bandwidth limit at tt alone. A fault's rerun simulates the rows that it names at their corners,
   so the model bench now reruns at one corner in place of three.

**Clean-clone run of commit 69546c6** (empty HOME, this slower machine, 2026-12-26): exit 0,
SIGNOFF OPEN for regainclock (spec 109 of 117 items, the misses all in signoff/pending; faults
3 of 3, the doubled pump reference caught at 10.43 MHz against 7 MHz at tt) and SIGNOFF PASS for
bank and sec_driver, in 144.2 wall minutes and 976.8 CPU minutes (spec 116.5, faults 24.9). The
ngspice runs of the spec check logged 768.8 CPU-minutes, against 854 by the stop of the run of
commit b9a0e2d with its spec check unfinished: osc 235.3 (72.6, 78.0 and 84.7 a corner), model
220.0 (92.7 at tt with the jitter runs, 63.5 and 63.8; the relock wake runs 108.0 of it), loop_high
124.3, loop_low 107.1, spur 75.1 (its five mismatch samples 19.0, its slow-cold crossing 23.2) and
bias 7.0; the model fault's rerun 76.0. Each bench ended within its minutes: osc 55 to 63 of 90,
model 59 to 76 of 90, loop benches 33 to 56 of 90, spur 23 to 30 of 60. Every row that held in the
run of commit ebbd76f held here; relock read 1.03, 1.12 and 0.81 us (1.03, 1.115 and 0.745 before),
held_code_margin 0.018 % at ff (0.020 before) and low_kvco_spread 14.59 % at tt (14.79 before).

**On the CI machine.** The commits up to 34e7358 (the run of commit 69546c6 above, then
documents and comments) did not land: the project's CI stopped them at its 7200 seconds, in the
spec check of regainclock. The spur bench's slow-cold crossing and the loop benches had started 42
to 67 minutes into the spec check, and the fault's rerun of the model bench was still to come.

**Third fix (commits 8a66bb1 and 16c5a95).**

1. One ngspice run a core over every bench (`regainclock/sim.py`, `Slot`). signoff runs up to
   eight benches at once and each keeps two to four runs going, so about 28 ngspice runs shared the
   8 cores. The CPU time of a run grows with the load: one 20 ns high-mode frequency run took 36
   CPU-seconds alone, 50 to 57 with 8 runs at once and 65 to 73 with 16 (copies of the osc bench's
   deck at tt, beside the model bench's three runs, 2026-12-26). A run now waits for a slot, a lock
   on one of as many files in build/slots as there are cores, before ngspice starts, and every loop
   bench session holds one while it is open.
2. The slots are served in order: each waiting run holds a locked ticket in build/slots/queue, and
   takes a slot once fewer live tickets than slots are ahead of it; the longest runs (the osc
   bench's start runs, the relock standby and wake runs, the loop benches' sessions, the spur
   bench's locked run, the jitter's impulse runs) go ahead of the rest. The first try took slots at
   random: in its clean-clone run (commit 8a66bb1, stopped after 26 minutes) the model bench's relock
   standby run at tt, 8.6 CPU-seconds, waited 14 minutes beside about 20 other waiting runs, and its
   high-mode wake run waited behind it.
3. The pump reference fault is caught by a new own row of the bias bench, pump_reference_typical
   (the bias block's pump reference at tt, 45 to 55 uA), so that its rerun is one bias start-up
   transient at tt in place of the model bench at tt (76.0 CPU-minutes and about 25 wall minutes in
   the run of commit 69546c6). bandwidth_high_typical, which served that fault alone, is gone; the
   locked bandwidth_high_limit holds the same limit at every corner.

**Clean-clone run of commit 16c5a95** (empty HOME, 2026-12-26, on a machine of the same kind
whose speed was not compared deck for deck with that of the run of commit 69546c6): exit 0,
SIGNOFF OPEN for regainclock (spec 109 of 117 items, the same eight misses, all in signoff/pending;
faults 3 of 3, the doubled pump reference read as 99.8 uA at tt) and SIGNOFF PASS for bank and
sec_driver, in 84.3 wall minutes and 550.4 CPU minutes (spec 71.5, faults 10.6). Every figure of the
README's results table is the same as in the run of commit 69546c6 but the new row's, since no deck
changed. The ngspice runs of the spec check logged 476.5 CPU-minutes against 768.8: osc 150.2
(46.7, 49.9 and 53.6 a corner, against 72.6, 78.0 and 84.7), model 131.8 (56.8, 43.6 and 31.4,
against 220.0), loop_high 66.3 and loop_low 59.3 (against 124.3 and 107.1), spur 63.3 (75.1) and
bias 5.6 (7.0). Bench walls: osc 33.7 to 42.5 of 90 minutes, model 41.3 to 47.9 of 90 (past half
at tt), loop benches 19.4 to 30.0 of 90, spur 16.3 to 23.1 of 60 and its slow-cold crossing 10.2,
logic 12.4 of 45, flow 6.3 of 30; the faults took 10.6 minutes, most of it the logic bench's rerun.

The clean-clone run of commit 884ffb2 (documents and the slot tests' helper alone changed) gave
the same figures, the same verdicts and faults 3 of 3 in 90.4 wall minutes and 594.0 CPU minutes
(spec 77.3, faults 11.1): the same decks logged osc 142.1, model 152.1, loop_high 85.3, loop_low
71.0, spur 60.6 and bias 4.7 CPU-minutes, so a whole run's CPU time moved by about a tenth from one
run to the next on the same machine. The model bench ended 38.5 to 53.9 minutes after its start,
the loop benches 23.5 to 32.7, and the spur bench's slow-cold crossing started 67.3 minutes into
the spec check.

**Still open.** The run is within CI's 120 minutes on this machine, but still past the 40 wall
minutes and the 150 CPU minutes that it should stay within (signoff/pending, ci_cost). signoff
starts the benches in the order of the rows, the locked file's first, so the spur bench's
slow-cold crossing, an own row's, started 61 minutes into the spec check and its locked run of the
pump, detector and filter ended it 10 minutes later, with little else running; the relock wake
runs, the osc bench's start runs and the ten-cycle runs are still most of the CPU time.
