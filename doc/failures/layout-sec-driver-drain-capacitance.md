# Secondary driver layout: drain wiring far above its estimate

**Failure.** The first clean extraction of the drawn driver put 100.8 fF of wiring on dp and 100.6 fF on dn, against about 20 fF wanted and the 10 fF per node that the schematic estimated.

**Cause.** Most of it sits inside the kit's PCells. Magic's extraction of a lone pmos PCell (w = 8 um, ng = 2, l = 0.13 um) gives 0.41 fF between each 4 um drain strip and each neighbouring source strip, 0.066 fF from each gate finger to the well, and 0.024 fF between a gate finger and its drain strip. Every drain strip of dp has a source strip on both sides, so the 40 drain strips of XMx1 and the 10 of XMa1 alone carry about 41 fF to sx and sa. The gate fingers add about 5 fF from dp to the well and 4 fF between dp and dn. These depend only on the finger count and the PCell's strip pitch, and the 4 um fingers are kept. The rest came from the wiring drawn here. The drain and gate stubs first ran to the far edge of a drain line 3.9 to 5.9 um from the row centre, with the antiphase gate line between it and the row, and dp had 31 fF to vdd, mostly through the well under the stubs and the line.

**Fix.** The drain line now lies right over the gate pads (2.2 to 3.8 um from the row centre), every stub stops 0.34 um inside its line, the antiphase gate lines moved outside the drain lines, and the poly bars are 0.33 um tall. The following table gives dp's wiring capacitance by the net it couples to, from build/extracted/sec_driver.spice of the final layout.

| Net  | dp (fF) |
|------|---------|
| sx   | 45.9    |
| vdd  | 17.0    |
| sa   | 10.4    |
| dn   | 9.3     |
| vss  | 2.1     |
| gni  | 2.0     |
| gpi  | 1.0     |
| all  | 87.9    |

dn mirrors it (87.9 fF). The drain line itself (Metal2, 108 by 1.6 um over the well) accounts for about 10 fF of the vdd share. Larger common-centroid groups (AAAABBBBBBBBAAAA) and source pads in place of the Metal2 source line were tried. Each lowered dp by 1 to 2 fF but raised dp to dn by 1 to 1.4 fF, which counts twice in the differential mode, so neither was kept. The goal of about 20 fF is not reachable with these PCells at this finger count.

**Run.** Magic's netlist from `signoff extract signoff/sec_driver.toml sec_driver -D merged=`, capacitances summed by net pair. The lone PCell was extracted with the same Magic commands. `signoff run signoff/sec_driver.toml` on the merged netlist of this layout gave high_loop_gain 2.518 at tt, 2.059 at ss and 3.009 at ff (the schematic, with its estimates, 2.476, 2.026 and 2.959).
