# Secondary driver layout: compact pair block, little less drain wiring

**Failure.** The pair was redrawn as a compact block to cut the extracted wiring on dp and dn well below the 87.9 fF of the single row. The kept block has 81.5 fF on dp and 82.1 fF on dn.

**Cause.** About 52 fF of it lies in the kit's PCells (doc/failures/layout-sec-driver-drain-capacitance.md). That is 41 fF between the 50 drain strips of each node and their source strips, 5 fF from 80 gate fingers to the well and about 6 fF between gate fingers and strips. The block of five rows shares each dp or dn line between the rows on either side, so each node has three lines of 23 um in place of one of 108 um, and its strap lies 0.8 um beyond the rows' ends. That removed about 3 fF to the well and 3 fF to sx. The rest, the gate bars, pads and stubs of every unit and the source lines, scales with the unit count and stayed.

The trials below are Magic's extraction with signoff's commands on scratch copies of the layout script, the whole cell each time.

| Trial                                                     | dp (fF) | dn (fF) | dp to dn (fF) |
|-----------------------------------------------------------|---------|---------|---------------|
| Shared lines, 1.6 um source lines on Metal2               | 83.8    | 84.1    | 9.0           |
| Source lines 1.0 um                                       | 82.0    | 82.1    | 9.2           |
| gni and gpi 0.6 um from the line beside them (was 0.3 um) | 82.2    | 82.7    | 9.0           |
| Outer lines 0.6 um, 1.4 um between cross-coupled rows     | 83.3    | 83.7    | 9.1           |
| Shared lines on Metal3, Metal2 pads at every landing      | 81.7    | 81.7    | 10.2          |
| The second to fourth rows together                        | 80.0    | 80.2    | 9.2           |
| The same with Metal3 over each source line (kept)         | 81.5    | 82.1    | 9.2           |
| The same with Metal3 and Metal4 over each source line     | 82.8    | 83.3    | 9.2           |

Lines on Metal3 lowered the total but raised dp to dn by 1.2 fF, which counts twice in the differential mode, so the lines stayed on Metal2. Metal3 over the 1.0 um source lines costs 1.5 fF and was kept, so that each cross-coupled row's 2.3 mA has 2 um of metal width.

**Fix.** None of the trials reached the goal. The block with 81.5 and 82.1 fF is kept, and landed in commit a5fca55 with the control logic redrawn for the final schematic (high_loop_gain 2.630, 2.148 and 3.126). Its high_loop_gain is 2.611 at tt, 2.132 at ss and 3.119 at ff (2.61, 2.131 and 3.118 with the single row), and the high-mode modal Q on the sec_gain tank netlist at tt is 5.121 (5.129 with the single row). The cell shrank from 15132 to 12660 um2.

**Run.** The trials above, then `make gds`, `signoff extract signoff/sec_driver.toml sec_driver -D merged=`, layout/fingers.py and `signoff run signoff/sec_driver.toml` on the kept block, SIGNOFF PASS (2026-12-25). Capacitances are summed by net pair from build/layout/sec_driver.spice.
