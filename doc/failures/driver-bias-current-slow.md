# Driver: swing below 400 mV at ss when fed by the bias block

**Failure.** Fed from the bias block, as in the IP, the first-cut driver gave 373 mV peak-to-peak
at 6.56 GHz at the ss corner (125 C, 1.14 V, wcs rppd). The driver testbench, which fed it a fixed
50 uA, gave 422 mV there, so the row driver_swing_high was met on the bench but not in the IP.

**Cause.** The bias block makes every current from a 0.30 V ladder tap over an rppd resistor, so
ib_drv follows vdd over the sheet resistance. It was 41.4 uA at ss (wcs rppd, 1.14 V) and 51.3 uA
at ff 125 C, 1.14 V with bcs rppd. The driver's tails follow ib_drv, and the swing follows them.

**Fix.** The driver testbench now feeds each driver from its own bias block, with the block's
other outputs loaded by their diodes. The driver's tails were raised to 8 and 12 mA and its
pre-driver sped up (driver-hot-low-supply-swing.md).

The scratch runs below fed two copies of the driver at once, one from a fixed 50 uA and one from
the bias block, schematic.

| Corner | First cut, 50 uA | First cut, bias block | Now, 50 uA | Now, bias block |
|---|---|---|---|---|
| ss, 125 C, 1.14 V, wcs | 422 mV | 373 mV | 466 mV | 425 mV |
| ff, 125 C, 1.14 V, bcs | 379 mV | 383 mV | 414 mV | 416 mV |

The driver's supply current at tt with a fixed 50 uA rose from 14.9 to 18.1 mA. Its power is reported and is not part
of the power rows.
