# Clock chain: high-mode swing below 400 mV when hot at low supply with low-resistance rppd

**Failure.** In the clock chain testbench (high mode, code 3, vtune 0.6 V) the driver gave 389 mV peak-to-peak at ff, 125 C, 1.14 V with rppd at bcs, against the specification's 400 mV. At tt, 125 C, 1.14 V it gave 414 mV. The sign-off corners pass (536, 434 and 555 mV at tt, ss and ff), and low mode gives at least 561 mV in every case run.

**Cause.** Both the tank buffer and the driver take their tail currents from a fixed 50 uA reference, so a low rppd sheet resistance lowers every stage's swing and gain together, and the transconductance of both pairs falls when hot.

**Fix.** Not yet made, so this case stays listed. A reference current that tracks the rppd sheet resistance would hold the swing of both blocks. Raising the buffer's gain further costs more load on the primary.

**Run.** The clock chain testbench rerun outside CI with the corner header replaced by each crossing (ss and ff at both temperature ends, tt hot at 1.14 V).
