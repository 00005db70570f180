# Relock: the detector's first comparison saw fb 4 ns early

**Failure.** The first wake run of the relock bench (high mode, tt, model bench folder of 2026-12-24) found the first fb edge 3987 ps before the reference edge that the detector compared it with, past the half period from which the loop model can start, so relock could not be judged.

**Cause.** The sequencer released the divider and the detector on the same reference edge, as the wake path and the search path's alignment both assumed that the divider gives its first rising edge N oscillator cycles after its release. It does not: the TSPC stages reset low and ripple up together on the prescaler's first edge, so fb rises 0.86 ns after the release (about 1 ns after the reference edge). The detector, released with it, saw fb first and the next reference edge 4 ns later, so it read fb 4 ns early where it is 1 ns late. tb/plant.py had the same wrong first edge, and read its controls at the next event after a reference edge rather than one flop delay after it, so the cocotb cases never showed it.

**Fix.** The detector and the pump are released one reference edge before the divider (and the lock detector with the divider), so the first edge the detector compares is the one that releases the divider, and the loop starts with fb about 1 ns late. The plant gives the first fb edge one oscillator cycle and the fit's divider delay after the release and reads the logic's outputs 150 ps after each reference edge, as the relock bench's bridges have them; the standby_wake case checks the order and the first edge.

**Runs.** `benches/relock.py --from` the tt model bench folder before and after (2026-12-24): -3987.1 ps before, +1019.2 ps (high) and +880.0 ps (low) after; the logic bench through `signoff sim signoff/regainclock.toml logic`, 0 failures of 198 cases after.
