# Detector: reset pulse too long

**Failure.** At zero phase error the up and down pulses were 466 ps wide at tt, 669 ps at ss 125 C and 335 ps at ff -40 C, against a reset delay of 100 to 200 ps.

**Cause.** The reset NAND took up and dn after the output buffers, which are loaded by the pump's gates, and two extra long-channel inverters sat in the reset path.

**Fix.** The delay inverters were removed and the reset NAND now takes the flip-flop outputs ahead of the buffers. The pulse is 163 ps at tt, 230 ps at ss 125 C and 120 ps at ff -40 C.

**Run.** Scratch transient of the detector cell with 40 ps edges through 200 ohm, at zero and +-300 ps of phase error, at the three corners.
