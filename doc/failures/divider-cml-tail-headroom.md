# Divider: CML prescaler tail out of headroom at the slow corner

**What failed.** The first CML divide-by-2 stacked a mirrored NMOS tail, the clock pair and the
data pair under 650 ohm loads. At ss 125 C and 1.14 V it stopped dividing a 3.0 GHz input of
0.3 V differential swing, while 7.0 GHz still worked.

**Cause.** The operating point showed the tail drain at 0.145 V and the clock-pair drains at
0.27 to 0.32 V, so the clock pair had only 0.12 to 0.17 V of drain-source voltage and steered the
current poorly with a slow sine. Raising the clock bias only moved the problem into the tail.

**Fix.** The separate tail was removed. The clock pairs now act as the tails, with AC-coupled
gates biased through 10 kohm from a replica finger that carries a mirrored 75 uA, so each clock
device carries 0.45 mA at rest and has about 0.3 V more headroom.

**Run.** Prescaler-alone transient at ss 125 C, 3.0 and 7.0 GHz, 0.3 V input (outside CI). The
divider bench now covers both band ends at every corner (slow_ratio, fast_ratio).
