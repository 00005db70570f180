# Cold start: lock takes more than 5 us from enable

**Failure.** Cold start, from enable to the detector's phase error within +-20 ps and staying
there on a start that needs no retry, took 10.17 us at tt, 9.79 us at ss and 9.65 us at ff against
the stretch row's 5 us (benches/cold_start.py on the committed fits, model through the logic's
plant, 2026-12-24).

**Cause.** The sequencer waited 1280 reference cycles (6.4 us) for the bias block, whose taps came
within 2 mV of their values only 6.6 us after enable at ss and 125 C. The plan's budget is bias
1 us, search 2.5 us, preset and lock 1.25 us; the search took 2.03 to 2.84 us.

**Attempts.** Each is the nominal cold start case of benches/cold_start.py on the committed fit of
each corner (tb/fits, model through the logic's plant, 2026-12-25). The bias and search columns
are the run's own split: enable to the search's start, and the search.

| Attempt | tt (us) | ss (us) | ff (us) | bias wait (us) | search (us) |
|---|---|---|---|---|---|
| none (1280-cycle bias wait) | 10.17 | 9.79 | 9.65 | 6.5 | 2.03 to 2.84 |
| 1. faster bias block and a 360-cycle wait (doc/failures/bias-start-up-time.md), landed | 5.57 | 5.185 | 5.055 | 1.90 | 2.03 to 2.84 |
| 2. the binary's last trial counted long and kept as the first of the final pair | 5.165 | 5.585 | 4.65 | 1.90 | 2.43 typical, up to 3.26 |
| 3. SETTLE 8 to 4 reference cycles after each code change | 5.825 | 5.89 | 4.95 | 1.90 | 2.735 |

Attempt 2 saves one short count when the binary's last short count judges right. When it
misjudges, a third long count is needed and the search runs to 3.26 us; in the logic bench
(`make cocotb`) 22 cases failed with it, among them search_time at ff (3.26 and 3.17 us against
3 us), lock at ss, code_boundary at ff and mode_change at ss. The code steps are 1.01 to 1.19 %
at tt, 1.12 to 1.36 % at ss and 0.88 to 1.05 % at ff against the short count's 0.78 %, so a short
count near a code's edge can land on either side. It was reverted.

Attempt 3 shortens each of the five counts' settling by 20 ns, 0.1 us in all, but at ss the
shorter settle changed the binary's path and the search took 2.735 us in place of 2.03 us, and
the lock after the preset took longer at tt and ss, because the preset lands at another phase of
the reference. No SETTLE of 4 cycles was checked on transistors either: the bank's switch nodes
are held through 20 kohm resistors, and their settling after a code change was never measured
against 20 ns. It was reverted.

**Left open.** cold_start stays in signoff/pending with its best figure, 5.57 us at tt with
attempt 1; the model bench in the clean-clone CI run of commit 8426d7e, on each corner's own fit,
gave 5.58 us at tt, 5.165 us at ss and 5.05 us at ff, and 9.46, 8.14 and 9.46 us with one retry. The bias wait of 1.9 us is the part furthest over its budget of 1 us; a bias block
ready in 1 us (rows bias_settling, still missed) with a 200-cycle wait would take about 0.8 us
off each figure (arithmetic, not run). cold_start_retry, the case with one retry, is printed beside it:
8.14 to 9.46 us with attempt 1.

**Runs.** `.venv/bin/python benches/cold_start.py tb/fits/<corner>.json` on scratch copies of the
tree at tt, ss and ff, 2026-12-25, each about 15 s; attempt 2 also through `make cocotb`.
