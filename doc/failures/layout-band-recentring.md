# Bands low on the drawn bank and driver

**Failure.** With both drawn blocks extracted into the osc bench at tt, the bands fell to
5.844 to 6.421 GHz (high) and 2.975 to 3.277 GHz (low), against 5.987 to 6.677 and 2.994 to
3.341 GHz on the schematic in the CI run of commit 7cea97b, so both top edges missed 6.56 and
3.28 GHz.

**Cause.** The bank's switches couple each bit's inner nodes xa and xb by about 0.2 fF a finger
gap through the kit PCell's own Metal1 strips (23, 11 and 6 fF in bits 2, 1 and 0). That coupling
sits behind the bit's MIMs when the bit is off, so code 0 rose from 291 to 317 fF and the step fell
from 21.6 to 18.5 fF (bank_step at tt). The drawn driver adds about 88 fF of wiring on each of dp
and dn, where the schematic estimated 10 fF, which lowers the high resonance alone.

**Fix.** Each bit's MIMs grew by 12 % in area (6.76, 9.58 and 13.5 um sides), which brings the step
back to 21.6 fF at tt. The bank's fixed capacitor (two 6.7 um halves, from two 8.555 um) gave up
what the drawn blocks added, which raises both windings, and the core's primary pad grew from 10.26
to 11.3 um, which gives the primary back its share, so the low band moves less than the high one.
The sizes were chosen from the passive tank's resonances (AC port admittance with the drive off,
codes 0 and 7 at the window ends) on the extracted blocks, aimed 0.7 % above the schematic's, since
the schematic's top edges had less margin than its bottom edges.

**Run.** osc bench on the extracted bank and driver (`signoff sim signoff/regainclock.toml osc`,
2026-12-24): high 6.011 to 6.723, 5.954 to 6.719 and 6.056 to 6.711 GHz, low 3.017 to 3.374,
2.971 to 3.351 and 3.047 to 3.376 GHz at tt, ss and ff. low_modal_q fell from 8.32 to 8.24 at tt
(limit 8.2), because the larger bit capacitors see the same switches.
