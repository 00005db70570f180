# Driver: swing below 400 mV when hot at low supply with low-resistance rppd

**Failure.** At 6.56 GHz the driver gives 379 mV peak-to-peak at ff, 125 C, 1.14 V with rppd at bcs, 396 mV at ss, 125 C, 1.14 V with rppd at bcs, and 403 mV at tt, 125 C, 1.14 V. The specification asks for 400 mV. The three sign-off corners pass (488, 422 and 504 mV at tt, ss and ff).

**Cause.** The swing scales with the load resistance, and both pairs lose transconductance when hot. The bench holds ibias at 50 uA, so nothing compensates a low sheet resistance.

**Fix.** The cause above was incomplete. The pre-driver is bandwidth-limited at 6.56 GHz and
does not switch the output pair fully, so the swing follows the tail currents and the pre-driver's
edge rate more than the load resistance. The tails now carry 8 mA (pre-driver) and 12 mA (output)
instead of 6 and 10 mA, the pre-driver loads are 135 ohm instead of 180 ohm, and the output pair is
90 um wide instead of 120 um, which takes gate load off the pre-driver. The swing at this crossing
is 416 mV, with the driver fed from the bias block. A bias current that tracks the rppd sheet
resistance was not added inside the driver, because the bias block's current already does so and
that tracking lowers the swing at ss (driver-bias-current-slow.md). The crossing is kept as the row
driver_swing_fast_hot.

The attempts below were scratch transients of the driver at ff, 125 C, 1.14 V with bcs rppd,
schematic, fed with a fixed 50 uA and from the bias block.

| Change | 50 uA | Bias block |
|---|---|---|
| First cut, tails 6 and 10 mA, 180 ohm, 120 um pair | 379 mV | 383 mV |
| Tails 7 and 12 mA, pre-driver loads 150 ohm | 403 mV | 404 mV |
| The same with a 90 um output pair | 409 mV | 412 mV |
| Tails 8 and 12 mA, 135 ohm loads, 90 um pair (kept) | 414 mV | 416 mV |
| The same with a 13 mA output tail | 417 mV | 419 mV |

**Run.** The driver testbench rerun outside CI with the corner header replaced by each crossing,
and the kept design in `signoff sim signoff/regainclock.toml driver --corner ff`, whose row
driver_swing_fast_hot gave 416 mV on 2026-12-22 (schematic).
