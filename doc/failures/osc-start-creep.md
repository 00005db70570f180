# Oscillator: the frequency creeps after start-up, and the cause first named was wrong

**Failure.** A started oscillator's frequency keeps rising for tens of nanoseconds. In the loop
bench's fit deck (high mode, code 2, vtune 0.60 V, tt, bias block on sources at its operating
point) it read 6.4194 GHz over 6 to 8 ns, 6.4229 over 14 to 16, 6.4255 over 30 to 32 and 6.4259
over 38 to 40 ns, about 0.1 % in 30 ns with a time constant near 10 ns. The ten-cycle run takes
its drift from the feedback period of 15 to 30 ns, so a creep that is still running there is
counted as loop action or lost from it. The earlier note (doc/failures/ci-whole-run-cost.md)
named the secondary driver's and the tank buffer's coupled gates as the cause.

**Cause.** Not the coupled gates. A scratch run with 1 kohm bench resistors across the secondary
driver's and the buffer's gate resistors until 6 ns held the driver's gate at its bias from the
start (gpi 0.150 V in place of 0.121 to 0.145 V), and the frequency crept just as before (6.4195
to 6.4257 GHz from 6 to 40 ns). A run that printed the averages of the slow nodes over 4 ns
windows found two that move with it:

- the secondary driver's tail gate line gd, 0.6581 V at 2 ns to 0.6653 V at 38 ns. The
  oscillation's start moves the tails' drains, whose 3200 um of gate couple that step onto the
  line, and the line recovers through its 16 um reference diode. The driver turns its tail gate
  into frequency at 1.24 GHz/V (doc/failures/jitter-tuning-path-noise.md), so 5.1 mV is 6.3 MHz,
  the whole creep;
- the primary varactor gates, which start about 43 mV below their taps (0.415 V against 0.458 V
  on slice 0) as the primary's common mode falls from its operating point to 0.358 V, and
  recover through 100 kohm onto 1.5 pF, a time constant near 160 ns (0.4149 to 0.4231 V in 32 ns).

The tank buffer's divider node vg also moved (0.9885 to 0.9996 V), with no visible part in the
frequency.

**Fix.** None in the circuits yet. The frequency runs that judge slopes are brief, since the creep
is common to nearby points; the ten-cycle run keeps its 30 ns warm-up. A filter on the secondary
driver's tail gate line, the remaining lever for the tuning path's jitter share, would also move
this start-up step; the varactor gates' slow recovery is a bench matter for the ten-cycle run, which the loop bench now starts from gates set above their taps by the winding's fall (doc/failures/loop-varactor-gate-start.md).

**Runs.** Scratch transients of 40 ns from the fit deck of `signoff sim signoff/regainclock.toml
loop_high --corner tt` (commit 10d3c9c, schematic, 2026-12-23): the deck as it is, the same with
the four bench resistors opened at 6 ns, and the deck with the slow nodes printed.
