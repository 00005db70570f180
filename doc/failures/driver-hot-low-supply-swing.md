# Driver: swing below 400 mV when hot at low supply with low-resistance rppd

**Failure.** At 6.56 GHz the driver gives 379 mV peak-to-peak at ff, 125 C, 1.14 V with rppd at bcs, 396 mV at ss, 125 C, 1.14 V with rppd at bcs, and 403 mV at tt, 125 C, 1.14 V. The specification asks for 400 mV. The three sign-off corners pass (488, 422 and 504 mV at tt, ss and ff).

**Cause.** The swing scales with the load resistance, and both pairs lose transconductance when hot. The bench holds ibias at 50 uA, so nothing compensates a low sheet resistance.

**Fix.** Not yet made, so this case stays listed. Raising the tails to 8 mA and 12 mA with 160 ohm pre-driver loads gives 405 mV in the worst case at 18.2 mA instead of 14.9 mA at tt. A bias current that tracks the rppd sheet resistance would hold the swing at no extra current.

**Run.** The driver testbench rerun outside CI with the corner header replaced by each crossing.
