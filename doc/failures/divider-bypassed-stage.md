# Divider: bypassed fourth stage left floating in low mode

**Failure.** In low mode the fourth TSPC stage is bypassed, and its clock is held low through a
mux (divider-fourth-stage-load.md). Its reset stayed on the shared rst, so after release its
output q4 and the dynamic nodes behind it floated.

**Cause.** With the clock low, the stage's precharge holds b high, so the output pull-up is off,
and the clocked device of the output pull-down is off too. Nothing then drives q4, and the input
stage, transparent while the clock is low, passes that undriven level to node a.

**Fix.** A third div_mux (Xhold) drives the stage's reset with rst in high mode and vdd in low
mode. In low mode the stage now sits in reset, with q4 and a pulled low and b held high by the
reset devices. The only node between two off devices is the inner node of the evaluation stack,
whose level the two devices' leakage sets, as in any off NMOS stack. In high mode the stage
leaves reset one mux delay after the others, and its first clock edge must first
ripple through the three stages before it (about 400 ps from the converter's edge at tt).

The divider bench's tt deck, run outside CI with probes on the low-mode divider from 6 to 26 ns,
showed the stage held as intended: rst4 at least 1.19995 V, ck4 at most 0.7 mV, q4 at most
4.2 mV, a at most 0.09 mV and b at least 1.1998 V, with the inner node at 50 mV. The same run
gave ratios of 32.0008 and 16.0008. The divider bench met every ratio row at tt, ss and ff and at
the crossings (divider-output-edge.md).

**Run.** `signoff sim signoff/regainclock.toml divider` at tt, ss and ff, schematic, and the
probed copy of its tt deck with ngspice.
