# Divider: converter drew current with en low

**What failed.** A first split-bias converter drew 47 uA at tt with en low, where standby
requires no current.

**Cause.** The twin stage on the in side was loaded by a self-biased dummy inverter, and that
inverter had no enable, so it sat at its trip point in standby.

**Fix.** The dummy inverter was replaced by a 12 fF wire-load estimate on the twin's output. With
en low, the reference is cut, vbp is pulled to vdd so every split-bias stage is off, and the
output stage input is pulled high so y rests high. The converter then draws 0.9 nA at tt,
0.03 nA at slow-cold and 0.21 uA of leakage at ff, 125 C and 1.14 V.

**Run.** Operating point of the converter with en low at tt, slow-cold and fast-hot (outside CI).
