# Low mode too slow to settle at the slow corner

**What failed.** The osc bench stopped at ss (1.14 V, 125 C) with an unsettled low-mode point (3.016 then 3.020 GHz across the measured window). At codes 4 and 5 with vtune 0.35 V the primary swing was still growing 24 ns after the kick (0.21 to 0.64 V and 0.17 to 0.45 V differential peak).

**Cause.** With 20 um NMOS and 40 um PMOS the core could not carry its 3 mA within the 1.14 V supply. The tail mirror dropped into triode and the core ran at about 1.6 mA, so the low-mode loop gain fell to about 1.7 at tt and near 1 at ss, where the varactors at the bottom of the window also add the most loss.

**Fix.** The core pair was doubled to 40 um NMOS and 80 um PMOS, which lowers the gate-source voltages for the same current, and the core's padding capacitor was removed to make up for the added device capacitance. The worst case (ss, code 5, vtune 0.35 V) then settles at 2.94 GHz with 1.0 V differential peak on the primary.

**Shown by.** The osc command bench at ss, and a transient of the oscillator level at ss, low mode, code 5, vtune 0.35 V, with the wider core.
