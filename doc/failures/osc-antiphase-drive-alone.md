# Antiphase secondary drive alone does not start the high mode

**What failed.** With the whole 10 mA secondary driver spent on the PMOS pair whose gates sense the primary, the high resonance had a small-signal loop gain of 0.06 at the typical corner (conductance seen at the secondary 5.08 mS without drive, 4.78 mS with it). The same pair cut the low resonance from 1.33 to 0.70 while high mode was selected.

**Cause.** The pair senses the primary, which carries only about a quarter of the high-mode swing (V2/V1 = -3.75), and a differential pair gives half its transconductance at the port. Its drain conductance on the secondary takes back most of what is left.

**Fix.** A PMOS cross-coupled pair on the secondary was added inside the secondary driver, on its own tail of 7 mA, and the antiphase pair kept 3 mA. The cross-coupled pair sees the full secondary swing, and the antiphase pair still damps the low resonance, whose secondary voltage is in phase with the primary.

**Shown by.** Small-signal port admittance runs of the oscillator level at the typical corner, mid code and vtune 0.6 V, with the secondary driver split 10/0, 5/5 and 7.5/2.5 mA between the two pairs.
