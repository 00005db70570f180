# Loop: ten-cycle correction met by drift alone

**Failure.** The correction rows could be met with no loop action at all. The ten transistor cycles start once the pre-run's feedback clock is within 0.05 % of the reference, and a feedback clock that far off drifts 25 ps against the reference over ten high-mode cycles, half of the 50 ps step. Edges of a run with no loop action and the feedback clock 0.04 % fast, fed to the ten-cycle figures, gave count 0 and a correction of 40.0 %. The correction was also taken as 1 - |e10| / |e0|, which reads an error that overshoots through zero as less correction. At tt the transistors moved 86 ps in ten cycles, from +54 to -32 ps, and the row printed 40.8 %.

**Cause.** The correction compared the first and last phase errors as measured, so the drift of a free-running start frequency counted as loop action, and the magnitudes dropped the sign of the last error. The pre-run's offset was printed as a magnitude only, so the direction of the drift could not be read from the run.

**Fix.** The error of edge k is taken less k (T_fb - T_ref), where T_fb is the pre-run's feedback period, which is the drift of a free-running feedback clock in the detector's sign (positive when fb lags). The correction is then (e0 - e10) / e0 of those errors, so an overshoot through zero reads more than 100 % and a growing error reads below zero. The same 0.04 % input now reads 0.0 %. The bench also prints the pre-run's offset with its sign (free_run_offset_pct, positive when fb runs above the reference), the drift taken out over the ten cycles (drift_ps), and the model's own ten-cycle correction from the same start with its drift taken out the same way (model_correction_pct). The row on the offset's magnitude (free_run_pct) is unchanged.

**Run.** Unit tests of the ten-cycle figures with edges of known drift and correction, and loop_high at tt through `signoff sim` (schematic, 2026-12-23), whose figures are given in the table below.

| Figure | Value |
|---|---|
| pre-run feedback against the reference (free_run_offset_pct) | +0.0482 % (fast) |
| drift over ten cycles (drift_ps) | -24.11 ps |
| phase error, edge 0 to edge 10, as measured | +54.10 to -32.05 ps |
| phase error, edge 0 to edge 10, drift taken out | +54.10 to -7.94 ps |
| correction_pct, as 1 - abs(e10) / abs(e0) before | 40.76 % |
| correction_pct, signed and drift taken out | 114.68 % |
| model_correction_pct | 50.77 % |
| count_errors | 0 |

With the drift taken out the transistors still end 7.9 ps past zero, where the model ends at +2.5 ps. That is the detector's zero-charge offset, which the model does not have yet (see the note on the ten-cycle gain).
