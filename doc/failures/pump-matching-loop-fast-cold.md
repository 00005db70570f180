# Pump: matching loop rang at the fast cold corner

**Failure.** In the lock transient at ff (1.26 V, -40 C, trims 2 and 3) the net charge into the filter changed by 4 to 8 fC from one reference period to the next, with alternating sign and growing over ten periods. The mean of the PMOS source node moved by up to 15 mV with it. The first-cut drivers showed the same swing, so it was not caused by the driver change. Averaged over the four periods that the spur bench measures, it moved the zero-charge offset by several picoseconds, and trim 3 read -7.6 ps where the other trims read within 1 ps of zero.

**Cause.** The matching loop, with its amplifier driving 1 pF at the PMOS source gates, has too little margin at the fast cold corner. At tt the same swing was 0.5 fC and at ss it was absent. The loop's second pole was not analysed further.

**Fix.** The capacitor at the PMOS gates was raised from 1 pF to 4 pF. At ff with trim 3 the swing fell to about 1 fC without growth, and at tt to 0.3 fC.

**Run.** Scratch transients of detector, pump, bias and filter at zero phase error at tt, ss and ff, with the net charge of each reference period.
