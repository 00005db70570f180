# Greatest bandwidth past 7 MHz at ff after a trim flip

**Failure.** In the clean-clone CI run of commit 4267a0f, bandwidth_high_limit read 7.278 MHz at
ff (limit 7), high mode code 2 at trim 3, vtune 0.35 V, Kvco 580 MHz/V. The run of commit 65b60ba
had met it with 6.901 MHz, and the only change between them was the secondary driver's reference
(doc/failures/layout-driver-gain-margin.md).

**Cause.** Each code's trim was the one nearest the design gain at the code's mid-window Kvco at
tt. One trim step is a fifth of the pump current, and high codes 2 and 3 sit near a rounding edge:
the 2 % that the driver's current moved their Kvco flipped them from trim 2 to trim 3. A choice
made at tt alone can not see that the window bottom at ff is the code's fastest point.

**Fix.** The trim of each code is the one whose bandwidth over its window stays furthest inside
the bandwidth rows, in log terms, at its worst corner of tt, ss and ff (benches/model.py,
table_over_corners, from the fits that `make fits` writes). The table is now high
2, 2, 2, 2, 2, 2, 3, 3 and low 2, 2, 2, 2, 2, 2, 2, 3.

**Run.** The model's sweep on the fits and varactor loads of that CI run's model bench, with the
new table: 2.71 to 5.82 MHz at tt, 2.69 to 5.18 at ss and 2.93 to 6.49 at ff (model, on the
extracted bank and driver).
