# Pump: up/down mismatch depends on the trim code

**Failure.** At ff, 1.14 V and 125 C with slow resistors (a crossing outside the signoff corners), the up/down mismatch reached 4.1 % at trim 0 and 4.7 % at trim 7, against 3 %. At trim 3 it was 2.5 %.

**Cause.** The replica carried one unit through switches one sixth the width of the shared steering switches, so it saw the main branch's switch drops only at trim 3. At trim 7 the main drains sat 63 mV (PMOS) and 51 mV (NMOS) further from their rails than the replica's, so the matching loop balanced the wrong operating point.

**Fix.** Every source group now has its own pair of switches sized 1.6 um (PMOS) and 0.8 um (NMOS) a unit, like the replica, so the drops match at every trim. This exposed a 2 % error at tt from the vrep buffer offset across the 10 kohm replica resistor, which was raised to 40 kohm. Mismatch over trims 0, 3 and 7 is now 0.7 % at tt, 1.2 % at ss 125 C and 0.9 % at ff -40 C.

**Still open then.** At the fast and hot crossing the mismatch stayed at 4.1 % at trim 0. The seven disabled units leak several microamps through their on switches at 125 C with fast transistors, and that current is not in the replica. The fix is in pump-disabled-group-leakage.md.

**Run.** Static sweeps of the spur bench (both branches on, less the down branch alone) at trims 0, 3 and 7, at tt, ss, ff and the two crossings, with node voltages printed from an operating point.
