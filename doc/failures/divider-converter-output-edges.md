# Divider: converter edges too slow for the first TSPC stage

**What failed.** With one AC-coupled, self-biased inverter (6 um and 3 um) as the converter's
output, the clock had a 50 % duty cycle and full swing at slow-cold and at ss 125 C, yet the first
TSPC stage missed edges at 3.6 GHz there.

**Cause.** That inverter had to drive the TSPC clock from a node attenuated by its coupling
capacitor, and its edges took 45 to 51 ps (20 to 80 %) at slow-cold. The TSPC stage needs about
40 ps at that crossing.

**Fix.** A smaller self-biased inverter (3 um and 1.5 um) now drives an output inverter of twice
its size. The edges are 38 to 44 ps at slow-cold and ss 125 C and 24 to 28 ps at tt.

**Run.** Converter deck of prescaler, converter and two TSPC stages at 7.2 GHz input, tt, ss,
ff, slow-cold and fast-hot (outside CI).
