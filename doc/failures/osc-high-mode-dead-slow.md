# High mode dead at the slow corner at the bottom of the band

**What failed.** With the secondary driver split 5 mA antiphase and 5 mA cross-coupled (80 um devices), the high mode did not start at ss (1.14 V, 125 C) at code 7 and vtune 0.35 V (0.55 mV after 12 ns).

**Cause.** The varactors are in inversion at the bottom of the window and their channel resistance lowers the secondary Q, while the slow, hot devices give less transconductance for the same current.

**Fix.** The cross-coupled pair was widened to 160 um and given 7 mA, the antiphase pair kept 80 um on 3 mA. The same case then settled at 5.42 GHz with 0.68 V of differential peak swing on the secondary. The small-signal high-mode loop gain at ss was still 1.53, so the cross-coupled pair was widened again to 320 um, which gives 2.0 at ss, and the added capacitance was taken out of the bank's fixed capacitor and put back on the primary.

**Shown by.** Transient of the oscillator level at ss, high mode, code 7, vtune 0.35 V, with three driver variants.
