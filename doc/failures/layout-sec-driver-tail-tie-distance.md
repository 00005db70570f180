# Secondary driver layout: tail array too tall for its well ties

**Failure.** DRC found one LU.a error in the middle row of the tail array (P+ active more than 20 um from an n-tie).

**Cause.** The tail array was planned as five rows at a pitch of 8.4 um inside one n-tie ring, 41.5 um between the ring's inner edges. The middle of the middle row was 20.6 um from the top and from the bottom of the ring, and 50 um from its sides. A tie row inside the array would cross the drain and gate stubs on Metal1.

**Fix.** The tail rows' Metal2 lines were narrowed to what their share of the current needs (sx 0.8 um for 1.4 mA, sa 0.5 um for 0.6 mA) and spaced 0.3 um, so the row pitch is 7.4 um. The ring's inner edges are now 37.2 um apart, and every point of the array is within 18.6 um of a tie.

**Run.** `signoff run signoff/sec_driver.toml --only drc,lvs,pex`, zero DRC errors after the fix.
