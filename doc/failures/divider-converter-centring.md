# Divider: converter output off centre at 3.6 GHz

**What failed.** With the trip points matched, the converter output still swung only from 0 to
0.27 V at ss 125 C with a 7.2 GHz input, so the first TSPC stage was never clocked.

**Cause.** At that rate the gain stage is slew-limited with unequal rise and fall rates, and its
output mean moved to 0.77 V while it swung from 0.45 to 1.09 V. The output inverter, whose trip
point is near 0.55 V, saw that level as a high input most of the time.

**Fix.** The gain stage now drives the output inverter through a 37 fF cap_cmim, and that
inverter is self-biased through 20 kohm from its own output, which centres it again. The clock
then swings from 0.06 to 1.19 V at ss 125 C.

**Run.** Divider chain transient at ss 125 C, 7.2 GHz, 0.3 V input (outside CI).
