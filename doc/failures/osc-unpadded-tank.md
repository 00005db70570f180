# Device parasitics alone put the resonances at 5.2 and 11 GHz

**What failed.** Without fixed capacitance the tank resonated at 5.19 and about 11 GHz (port impedance sweep with the active blocks off), and a high-mode transient settled in the low resonance at 5.06 GHz, which was taken at first for the high mode.

**Cause.** Banks, varactors and devices add about 0.36 pF to the primary and 0.31 pF to the secondary, while the plan needs about 0.93 pF on each winding at mid code.

**Fix.** A fixed MIM capacitor was added across each bank, and a second one across the core, because the secondary driver already adds more capacitance to the secondary than the core adds to the primary. The mode is now identified by its spectrum and its secondary-to-primary swing ratio, never by a crossing count alone.

**Shown by.** AC sweep of the port impedance of the oscillator level at tt, and the transient of the same level in high mode at code 3.
