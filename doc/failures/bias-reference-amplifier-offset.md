# Bias: reference amplifier offset of 26 mV

**Failure.** The reference resistor sat at 0.272 V against a 0.298 V tap at tt, so the sourced outputs gave 45.6 uA in place of 50 uA.

**Cause.** The amplifier output drives the reference NMOS gate at about 0.70 V, which left only 0.14 V across the output-side PMOS of the input pair. That device was out of saturation and the pair unbalanced.

**Fix.** The reference NMOS was widened and shortened (20/0.5 um) to lower its gate voltage, and the input pair was made 32/2 um with 4 um long mirror devices. The offset is 4.6 mV at tt and the sourced outputs give 49.3 uA.

**Run.** Scratch transient of the bias cell with its outputs held at their loads' voltages, at tt, ss 125 C and ff -40 C.
