# Pump: the zero-charge offset spans 30 ps across the window at ss

**Failure.** The own row pump_static_offset (at most 10 ps) missed at ss: 20.99 ps at the low-mode
window top in the clean-clone CI run of commit 7cea97b (2026-12-24). Across vtune 0.35, 0.60 and
0.85 V the offset ran -8.94, +3.99 and +20.99 ps in low mode (trim 2) and -11.81, +0.59 and
+16.26 ps in high mode (trim 3), while the static up-down mismatch was only 1.09 %, which over the
186 ps reset overlap is about 2 ps.

**Cause.** The switch drivers turn the replica switch off before the output switch on at the start
of every pulse: in the spur bench's low-mode decks at ss the dn side's replica gate fell at 567 ps
and its output gate rose at 621 ps after the reference edge, the up side's at 603 and 660 ps, at
both window ends. For those 55 ps each current source's node has no path and runs toward its rail
(ndb from 0.231 down to 0.091 V at vtune 0.35 V and from 0.333 to 0.130 V at 0.85 V; pub up to
0.959 and 1.041 V), and the output switch then recharges it from out. The recharge grows with the
distance from the node's floating level to out: more down charge at the window top, more up charge
at the bottom, which is the sign and slope of the offsets. At the pulse end both switches overlap
50 to 96 ps, so there is no float there. vrep followed out within 6 mV.

**Attempts** (scratch runs of the spur bench's lock and sweep decks with a changed pump, 2026-12-24):

1. Make-before-break at both edges: the output gate driven from the pulse (dn: NAND(dn, enable)
   then an inverter), the replica gate from the pulse and the output gate (dn: NAND(dn, output
   gate); up: OAI21(hb, upn, output gate)). The span across the window fell from 30 to 6 ps at ss,
   but every point moved by about -30 ps (-25 to -32 ps at ss, -16 to -25 ps at tt), as both
   sources now share their start with the replica for different times. Widening the up replica
   gate's series PMOS 4 and 8 times moved the offset to -17 ps and then to about +21 ps, where
   the net charge rose up to 4 times faster than the pump current with the error.
2. The same drivers with the dn output gate's pull-up 1.8 times wider and the up output gate's
   pull-down 1.33 times narrower: -6.07 to +3.03 ps (low) and -5.52 to +2.84 ps (high) at ss and
   -3.75 to +7.67 ps at tt, but +11.20 and +9.05 ps at 0.60 V at ff, and at 0.85 V there the charge
   rose 2.2 times faster than the pump current, so the sweep failed.

**Fix.** None landed: the circuit keeps the drivers of the CI run, and the row stays on
signoff/pending with these attempts. A driver whose overlap holds at both edges over the corners,
with a charge slope equal to the pump current near zero error, is still to be found.
