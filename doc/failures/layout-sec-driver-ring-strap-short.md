# Secondary driver layout: tail node shorted to vdd by a well strap

**Failure.** The first LVS run of the secondary driver found sx and sa on vdd and an open enb net. The same run's DRC found 2 V1.a, 4 V1.c, 4 V1.c1, 8 M1.b, 1 M2.c1 and 1 LU.a errors.

**Cause.** The n-tie ring of the pair rows was joined to the ring of the tail array by two Metal2 straps, one above and one below the pair rows. The lower strap crossed the sx line of the tail row beneath it on the same layer, so sx and vdd became one net, and sa followed through the pair rows' sources. Both straps also had Via1 arrays on the tail ring, overlapping the via arrays of the tail rows' vdd lines (V1.a), and Via1 arrays on a corner of the pair ring, where the ntap1 Metal1 stops 0.16 um short of the PCell's edge (V1.c, V1.c1). The XSd gate track stopped 2 um short of the gate stub (enb open, M2.c1). The corner patches of the tie rings ended 0.06 um from the side PCells' Metal1 (M1.b). LU.a is covered by the note on the tail array's well ties.

**Fix.** One strap only, above the pair rows, with its vias on the pair ring's top side and landing on a tail row's vdd line without vias of its own. The corner patches overlap both PCells by 0.2 um, and the gate track reaches the stub.

**Run.** `signoff run signoff/sec_driver.toml --only drc,lvs,pex`, LVS match and the via and metal errors gone after the fix.
