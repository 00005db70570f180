# CI: two planted faults crashed their benches instead of failing their rows

**Failure.** In the clean-clone CI run of commit 20c3d23 (2026-12-25) two of the three faults were
not caught, because the bench that should have shown each one exited with an error and gave no
figure, which signoff rightly does not count as a catch:

- logic_step_reversed: benches/logic.py stopped at its first import, "cannot import name 'linear'
  from partially initialized module 'model'", from benches/model.py.
- bias_pump_reference_doubled: the model bench stopped with "high: the detector gave 1 zero-charge
  offset points, not two or more" at tt and ss, before it printed the bandwidth that the fault must
  move.

**Cause.** Two, one in each:

1. tb/plant.py put the project's root on the import path only where it was missing. signoff's
   fault runs, in a copy of the project, list that copy's root on PYTHONPATH, behind the folder of
   the bench that runs, so the plant's `from model import measure` found benches/model.py before
   the model package. The spec run, with no root on the path, never showed it.
2. Since commit 6f78e32 the model bench measures the detector's zero-charge offsets for the
   logic's plant. Their sweeps judged the charge's slope against the design's pump current, and a
   slope outside half to twice of it counted as a garbled run. With the pump's reference doubled the
   slope was 2.3 to 2.6 times the design current, every swept point was left out, and the dwell
   search stepped by the design current.

**Fix.**

1. The plant puts the root first on the path unless it is already first. Test: a run with the
   bench and tb folders ahead of the root and the root on PYTHONPATH imports model/measure.py
   (tests/test_logic_bench.py); it failed before the fix.
2. The sweeps and the dwell search take the pump current from the pump reference at the deck's
   own operating point (`expected_current` in benches/spur.py), the trim's units of it, so a
   garbled run is still one whose slope is off by more than a factor of two from what this pump
   should give. Tests: the current follows a reference of 50, 100 and 45 uA, and a zero, positive
   or missing reference raises (tests/test_spur_bench.py).

**Run.** `signoff sim signoff/regainclock.toml model --corner tt` on a copy of the tree with the
fault's patch applied (2026-12-25): the offsets were measured at every point (-6.85 to +19.52 ps),
and the bandwidth row read 10.35 MHz against its 7 MHz limit.
