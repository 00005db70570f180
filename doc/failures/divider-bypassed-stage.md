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
leaves reset one mux delay (about 50 ps) after the others, and its first clock edge must first
ripple through the three stages before it (about 400 ps from the converter's edge at tt).

A scratch run of the last two TSPC stages and the three muxes (tt, 15 ns in low mode) showed q4
at most 4 mV and a under 0.1 mV, and the inner node at 50 mV (57 mV at ss, -40 C, 1.14 V). The
divider bench printed divide_high 32.0008 and divide_low 16.0008 at tt, and met every ratio row
at ss and ff and at the crossings (divider-output-edge.md).

**Run.** `signoff sim signoff/regainclock.toml divider` at tt, ss and ff, schematic; the scratch
deck with ngspice outside CI.
