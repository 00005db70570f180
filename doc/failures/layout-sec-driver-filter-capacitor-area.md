# Secondary driver layout: filter capacitor over the kit's MIM area limit

**Failure.** The new schematic's tail line filter capacitor XCf, one cap_cmim of 82 by 82 um (6724 um2, about 10 pF), could not be drawn as one device.

**Cause.** The kit's extra rule deck, which signoff runs beside the main one, allows at most 5625 um2 for one MIM device (MIM.g), and the kit's PCell data give 8 pF as the largest cmim. The limit was found in the deck before the first DRC run, so no run failed on it.

**Fix.** XCf is four equal units in circuits/sec_driver.sp, XCf1 to XCf4, each 41 by 41 um, the same 6724 um2 in all. The model's perimeter term adds about 13 fF to the 10.1 pF (0.13 %). The four units sit in one row over the tail array. Their bottom plates are joined on Metal5 and tied to vdd at the logic's vdd track, and their top plates are joined on TopMetal2 and taken down to gt beside the array, off the vdd plate.

**Run.** `signoff run signoff/sec_driver.toml --only drc,lvs,pex` on the first drawing with the filter (the single row of before with the new devices beside its logic) gave zero DRC errors and an LVS match, and the whole run ended SIGNOFF PASS with high_loop_gain 2.61 at tt, 2.131 at ss and 3.118 at ff (2026-12-25).
