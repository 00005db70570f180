# Pump: changing the driver of one side only

**Failure.** Two changes to the down side alone did not balance the pump at tt (trim 2, out held at 0.6 V, zero phase error). Doubling the PMOS stack of NOR(dnb, enb) to 16 um lowered the net charge from 13.3 to 10.7 fC a period. Driving the down output switch through an inverter from NAND(dn, en) overshot to -5.3 fC, with the down window 22 ps longer than the up window.

**Cause.** The NOR stays slow with a wider stack, because its input buffer in the detector is loaded in proportion. With the inverter, the down side switched its replica first and its output second, while the up side still switched its output first. The two windows then ended on different edges, so their widths followed different gates and could not be matched by sizing.

**Fix.** Both sides were given the same order and the same first gate, as described in the note on the output switch drivers.

**Run.** Scratch transients of detector, pump and bias at tt with 0 V meters in series with every switch.
