# Loop: transistors correct faster than the model in ten cycles

**Failure.** loop_high at tt printed agreement_pct 26.3 % against 20 %. The settling run agreed with the edge-by-edge model to 6.3 % of its 1 ns step, but over the ten transistor cycles the model's phase error fell from 51.9 to 18.7 ps where the transistors' fell to 6.7 ps. The largest difference, 11.9 ps at the last edge, is 26 % of the 45 ps that the transistors corrected.

**Cause.** Not found yet. The model takes the pump current from the spur bench's static sweep (51.1 uA a unit, 255 uA at trim 2), the filter from an AC fit, the vtune load at 3 MHz (1.65 pF) and the oscillator from the loop bench's own tuning curve, and it starts from the pre-run's feedback period. Replayed with the pump current scaled by 1.6, it follows the transistors to within 2.1 ps at every edge. In the whole IP the tank frequency rose by 3.5 MHz over the ten cycles while the period-averaged vtune rose by 8.9 mV, about 0.40 GHz/V against the fit's static 0.49 GHz/V. The transistors therefore put more charge on the filter than the static pump current gives, or the vtune load seen by the pump pulses is well below the 3 MHz figure (the varactor gates float on their 50 kohm bias resistors above a few MHz). Both are open.

The same shape was seen with 2 us settling runs: cycle_agreement_pct 43.9 % at tt (after a later varactor revision), 65.98 % at ss and 23.2 % at ff in high mode, and 26.8 % at tt and 19.9 % at ss in low mode, while settle_agreement_pct stayed between 1.6 and 7.2 %.

**Fix.** None in the bench. The comparison stays as specified: the model starts from the pre-run's feedback period, and the ten cycles are judged in percent of the transistors' own correction.

**Run.** loop_high at tt through `signoff sim` (trim 2, code 3, start 0.598 V), and the model replayed offline from the run's comparison file with the pump current scaled by 1.2, 1.4 and 1.6.
