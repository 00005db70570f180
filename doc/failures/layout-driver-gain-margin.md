# High-mode loop gain at ss on the drawn driver

**Failure.** Once the bank was re-centred (doc/failures/layout-band-recentring.md), sec_gain
printed a least high-mode loop gain of 2.005 at ss against 2.0 (code 7, vtune 0.35 V, clean-clone
CI run of commit 65b60ba), and the osc bench's high_mode_gain read 2.169 at ss.

**Cause.** The larger bit capacitors and the smaller fixed capacitor move the secondary's current
between the bank's switches and the fixed part, and the switches' loss grows with the capacitance
they carry. At ss the schematic driver already had only 2.026, so the drawn blocks left no
margin.

**Fix.** The bias block sinks 1.32 units of 50 uA for the secondary driver in place of 1.2
(XMn2 52.8 um), so both tails carry 10 % more: 3.3 and 7.7 mA at tt, about 1.2 mW more in high
mode.

**Run.** `signoff sim signoff/sec_driver.toml sec_gain`: 2.131 at ss and 2.611 at tt; osc bench
on the extracted blocks (`signoff sim signoff/regainclock.toml osc`): high_mode_gain 2.81, 2.31
and 3.35 at tt, ss and ff, bands unchanged within 0.25 %.
