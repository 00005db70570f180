# Bank layout: implant notches and small via landings

**Failure.** The first DRC run of the bank found 6 pSD.b, 3 M1.d, 12 M2.d, 6 M3.d and 6 M4.d errors.

**Cause.** The substrate ring is four ptap1 PCells with 0.3 um gaps at the corners, and the tie columns beside the switches stop 0.3 um short of the ring. Each PCell's pSD overhangs its Activ by only 0.03 um, so the gaps left pSD notches of 0.24 um (0.31 um needed). The single-cut via_stack PCells at the rppd heads and the nb tracks, and the inverter gate pads, were smaller than the minimum metal areas (0.144 um2 on Metal2 to Metal4, 0.09 um2 on Metal1).

**Fix.** A pSD frame is drawn over the whole ring and over each tie column's gap to it. The rppd heads use 2 by 2 stacks, the track landings get a Metal2 pad of 0.29 by 0.6 um, and the gate pads are 0.25 by 0.38 um.

**Run.** `signoff run signoff/bank.toml --only drc,lvs,pex`, zero DRC errors after the fix.
