# Secondary driver draws 0.9 uA when disabled at 125 C

**What failed.** With en low the secondary driver drew 0.89 uA from vdd at ss (1.14 V, 125 C), against a block budget of 10 nA. The core drew 0.22 uA in the same state.

**Cause.** The 3.2 mm of PMOS tail width sits with its gates at vdd, and its subthreshold leakage at 125 C flows through the pairs into the secondary, whose centre tap is at vss. A 2 mm PMOS header of 0.13 um length, tried in series, leaked 0.54 uA by itself.

**Fix.** Not made. Longer tail and header devices, or a header whose gate is driven above vdd in standby, are the candidates. The oscillator level draws about 1.1 uA in standby at ss 125 C as it stands.

**Shown by.** An operating point of sec_driver, vco_core and tank_buffer at ss 125 C with en low and the reference currents off.
