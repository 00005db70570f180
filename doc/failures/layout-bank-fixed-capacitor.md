# Bank layout: split fixed capacitor

**Failure.** The fixed capacitor was split into two MIM halves of 8.555 um facing opposite ways. Three DRC reruns were needed (off-grid MIM, TopVia2 enclosure by TopMetal1, TopMetal1 space), and the extracted wiring on a and b grew to 15.1 fF each, against about 12.3 and 13.7 fF with one pad.

**Cause.** Half of 8.555 um is off the 5 nm grid, so a half placed on the centre line put every PCell shape off grid. The TopVia2 cuts of each MIM were fitted 0.54 um inside its outline, but the PCell's TopMetal1 plate of an 8.555 um MIM starts 0.495 um inside, so the cuts lacked their 0.5 um enclosure. The Metal5 to TopMetal2 stacks of the crossing strips carry a TopMetal1 pad, which must keep 1.64 um from the MIMs' TopMetal1 plates. Magic charges the substrate capacitance of the MIM area to the top plate, about 1.1 fF for an 8.555 um half, and about 0.45 fF of plate fringe lies between the two plates of each half. With both halves on the pad, each tank node carries one such top plate, one bottom plate (1.75 fF to substrate) and about 27 um of crossing Metal5.

**Fix.** The halves are placed under the buses at the bit capacitors' inner edge, so the TopVia2 cuts tie each top plate to its own bus. The TopVia2 array is now fitted to the PCell's TopMetal1 plate. Each bottom plate crosses to the other bus on a 1 um Metal5 strip, below the pair for the left half and above it for the right one. The strips sit 2.2 um from the halves and use a single TopVia2 stack. When the halves later shrank to 6.7 um to re-centre the bands, the stacks' TopMetal1 pads came within 1.64 um of the other half's plate again (TM1.b), and the strips now sit 2.6 um from the halves. The layout is symmetric by a half turn, and a and b then differ by less than 0.01 fF of wiring.

**Run.** `signoff run signoff/bank.toml` after each change, zero DRC errors in the last run.
