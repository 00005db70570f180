# Driver: no tail headroom with the output pair DC-coupled

**Failure.** With the output pair's gates at the tank buffer's common mode (vdd - 0.2 V), the common source sat at 0.24 V at ss 125 C and 0.19 V at ss -40 C for 5 mA a side in a 120 um pair. The tail mirror was then in triode and its current followed the input common mode instead of ibias.

**Cause.** The pair needs about 0.7 V of gate-source voltage at this current density in the slow corner, which leaves less than the tail's saturation voltage below a 0.94 V gate at 1.14 V supply.

**Fix.** The output pair is AC-coupled through 1.35 pF cap_cmim and its gates are biased at vdd through 2.2 kohm rppd. The common source now sits at 0.42 V at ss 125 C. The pre-driver is still DC-coupled to keep the load on the tank buffer small. Its tail sits at 0.24 V at ss 125 C, in triode, so its current there follows the input common mode, which stays open.

**Run.** DC operating points and transients of the driver cell in a scratch deck at ss 125 C and ss -40 C.
