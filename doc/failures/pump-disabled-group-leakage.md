# Pump: disabled trim groups leak into the output when fast and hot

**Failure.** At ff devices, 125 C and 1.14 V with bcs resistors (a crossing outside the
sign-off corners), the up/down mismatch was 4.1 % at trim 0 in the static sweeps of the spur bench
and 3.49 % in the pump bench, against 3 %. It fell with the trim code (1.70 % at trim 7).

**Cause.** Every trim group's steering switches followed the detector, whether its sources were on
or not. A disabled group's sources are off with their gates at the rails, but at 125 C with fast
devices they still leak several microamps, and the on switches passed that current to out. The
PMOS groups leak more than the NMOS groups and the replica sees none of it.

**Attempts.** The figures below are the pump bench's worst mismatch over every trim, or its
standby leakage, from scratch runs of the pump cell, schematic.

| Change | Mismatch, ff 125 C 1.14 V bcs | Standby leakage, ss 125 C |
|---|---|---|
| First cut, all groups switched together | 3.49 % (trim 0) | 1.22 nA |
| A disabled group's switches held open in every state | 1.70 % | 2.89 nA |
| A disabled group held closed to vrep | 3.42 % (trim 0) | 1.22 nA |
| Open while the pump runs, closed to vrep in standby | 1.70 % | 1.22 nA |

Holding the switches open leaves the group's source nodes floating, and in standby the node rises
toward the supply and the output switches then leak into out. Steering the group to vrep instead
loads the replica buffer with the leakage, which it can't sink, so the replica moved and the
mismatch came back.

**Fix.** Each group now has its own copy of the switch drivers, scaled to its units. While the
pump runs, a group whose trim bit is low has both switches open. In standby every group is closed
to vrep as before. The base group's gates carry the same static inputs, tied to the enabled level,
so the four groups switch with equal delays.

The first sizing of the new drivers kept each pull-up and pull-down as strong as before on paper,
but the dn window at the output switches came out 18 ps longer against the up window than with
the old drivers, in a scratch transient of the cell at tt with 300 ps pulses on up and dn (net
charge -4.6 fC against 1.2 fC). The stack that lifts the replica gate on a falling dn edge was
widened by half, which left the difference of the windows at 23 ps (25 ps before) and the net
charge at 0.6 fC.

**Run.** The pump bench (benches/pump.sp) at tt, ss and ff and at the fast and hot crossing, which
is now the row pump_mismatch_fast_hot. Standby leakage from a scratch DC sweep of the cell with en
low at ss 125 C.
