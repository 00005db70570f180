# Model: phase margin under 50 deg with the measured varactor load

**Failure.** The first model runs gave a least phase margin of 48.4 deg at tt (high mode, code 0, vtune 0.54 V, local Kvco 601 MHz/V, loop gain 1.33 of the design) and at ss (gain 1.07), against 50 deg. After the varactor revision of 2026-12-22 it was 50.0 deg at tt, 50.2 deg at ss and 48.8 deg at ff (high code 6 at 0.675 V, loop gain 1.69).

**Cause.** Both varactor blocks load vtune with 1.0 to 2.3 pF near the crossover (0.85 to 0.35 V over the corners), where the plan counted 0.6 pF. With C3 of 0.52 pF the third pole R3 (C3 + load) falls to 30 to 35 MHz. The model gives 54.3 deg at the same point with 0.6 pF of load and 58.0 deg with none. The loop gain also peaks at 1.33 of the design inside the window, because the trim is set from Kvco at 0.60 V and the curve of code 0 is steepest near 0.54 V.

**Fix.** R3 of the filter is now 1 kohm and C3 0.25 pF, so the third pole sits near 60 MHz with the varactors' load. The linear model on the fits of the whole signoff run of 2026-12-22 (working tree of commit dc77ced) gave a least phase margin of 53.6, 52.2 and 52.3 deg at tt, ss and ff with this filter, against 50.6, 49.1 and 49.3 deg with the old one, with the least bandwidth 0.03 to 0.05 MHz lower and the greatest within 0.03 MHz; the model bench at tt then printed 53.6 deg. The reference spur rises with the weaker third pole, from about -79 dBc at tt, far under the -42 dBc limit.

**Earlier, not made.** The filter was first left alone, because it is outside the model's part. The model gives 50.5 deg with R3 at 1 kohm, 50.9 deg with C3 left out and 52.7 deg with both, with the bandwidth rows moved by under 0.05 MHz (first tt fit). Flattening Kvco over the window (R13) lowers the peak gain as well.

**Run.** signoff sim signoff/regainclock.toml model at tt, ss and ff (schematic), and the linear model on the first tt fit with R3, C3 and the load changed.
