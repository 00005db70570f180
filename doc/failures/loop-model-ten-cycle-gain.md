# Loop: transistors correct faster than the model in ten cycles

**Failure.** loop_high at tt printed agreement_pct 26.3 % against 20 %. The settling run agreed with the edge-by-edge model to 6.3 % of its 1 ns step, but over the ten transistor cycles the model's phase error fell from 51.9 to 18.7 ps where the transistors' fell to 6.7 ps. The largest difference, 11.9 ps at the last edge, is 26 % of the 45 ps that the transistors corrected.

**Cause.** The detector's flops time an input edge later the slower it is, and the feedback clock reached the detector with a 143 ps rise (10 to 90 %) against 50 ps at the reference pin. The loop's zero-charge point therefore lay about 45 ps away from zero phase error at the pins, so the ten cycles, started at a 50 ps error measured at the pins, began about 95 ps from the loop's own lock point, and their correction carried a push that the model does not have. The steps that found it, all scratch runs at tt on 2026-12-22 (schematic):

1. The ten cycles from a 0 ps and a -50 ps step, beside the +50 ps step of the bench: from 0 ps the error moved to -17.4 ps in ten cycles, from -50 ps only 11.7 % was corrected against 90 % from +50 ps; half the difference of the two steps, 51 %, is near the model's 47 %.
2. The filter input held at vtune through the warm-up (as the fit deck holds it) and the detector run in lock through the warm-up, with the reference pin following fb: the correction stayed at 88 to 90 %, so neither the start-up of the pump nor a recovery of the filter made the push.
3. With the filter nodes probed, the filter took 14 to 24 fC a cycle of up charge at errors of +4.5 to -13 ps, where the pump current gives 1 fC or less, and 4.2 fC of down charge in the warm-up where the pin lagged fb by 17.9 ps, as the pump current gives.
4. The detector, pump and filter alone with a 180 ps source edge on fb against 40 ps on the reference moved the zero-charge offset from +2.0 ps to -43.4 ps, and the same edges swapped to +46.2 ps.

The earlier readings (pump current scaled by 1.6 matched the cycles; the tank's frequency rose faster than the static Kvco gives for the mean vtune) were this push seen through the model.

**Fix, tried and not landed.** Each detector input was given two inverters, the same for both, and the divider's output gate was widened (6 um pull-ups, 1.5 um input gates), so fb rose in 60 ps against 37 ps at the reference pin; with the buffers alone the test of step 4 still moved the offset 36 ps, so the edge itself had to be faster. loop_high at tt then corrected 61.0 % of the step, the model agreed within 19.7 % of that correction, and the settling run's tail fell from 4.56 to 1.79 ps (signoff sim of 2026-12-22, schematic). In the whole signoff run of that change (commit 07a065a, working tree, 2026-12-22) high mode agreed within 19.7 % at tt and 18.5 % at ff, but the low-mode ten cycles corrected only 8.1 % at tt, 0.15 % at ss and -2.2 % at ff, under the 1 % of the correction_low row that these runs had met. The push had hidden a second start effect: 30 ns after a cold start the low-mode oscillator's frequency still falls by about 0.03 MHz a nanosecond (ss, code 3, 0.60 V, oscillator level on the bias block: 3.1785 GHz at 5 ns, 3.1760 GHz at 95 ns, 3.1747 GHz at 175 ns), because the start-up displaces the DC of the varactor gates, which return to their bias through 50 kohm with a time constant near 100 ns. Setting those twelve gate nodes by .ic to values from a long run did not help, since the start-up displaces them again. The change was therefore taken back: the ten-cycle run must first start from a settled oscillator (a warm-up or an initial state that includes the gates' settled charge), and then the detector and divider change can land. The bench keeps the warm-up of step 2, which is the nearer start to a loop in lock.


**Offset in the model.** With the oscillator start settled, the detector's zero-charge offset is now a block figure. Both detector inputs pass the same two inverters, and the spur bench measures the offset with the divider's last TSPC stage and output mux on fb and the reference through its pin's source and wire, at the trim in use and at vtune 0.35, 0.60 and 0.85 V. The model's detector takes it at the lock vtune of the loop bench's pre-run. The divider's output gate is still the 1.5 um one with its 143 ps edge, so the offset is large: in high mode at tt, trim 2, it measured -24.9, -19.8 and -13.0 ps at the three points, and -25.6, -19.7 and -13.0 ps in low mode (spur bench's detector runs, scratch, schematic). The buffers alone took it from -38.8 to -24.4 ps at 0.60 V, and with the output gate of commit 07a065a it was -0.3 ps (scratch runs, tt).

The attempts of this work, each `signoff sim signoff/regainclock.toml loop_MODE --corner tt` on the schematic, are listed below.

1. Offset in the model, buffered detector inputs, reset pulse shortened to 142 ps (doc/failures/pfd-reset-pulse-corners.md), divider output gate unchanged: loop_high gave agreement_pct 22.07 % (settling run 6.39 %, ten cycles 22.07 %) and correction_pct 44.57 %, at code 2, trim 2 and start vtune 0.565 V, against 40.0 % before. loop_low gave agreement_pct 13.5 % (settling run 7.61 %, ten cycles 13.5 %) and correction_pct 78.88 %, at code 2, trim 2 and start vtune 0.565 V, with the model's offset -18.62 ps interpolated from -23.14, -17.89 and -11.44 ps at 0.35, 0.60 and 0.85 V, against 41.1 % before.
2. The varactor gates started above their taps by their winding's start-up common-mode fall, the taps held at their own values, and the drift taken from the period that the pre-run's last three spacings settle toward (doc/failures/loop-varactor-gate-start.md): agreement_pct 20.00, 4.12 and 18.99 % in high mode and 9.37, 11.10 and 12.76 % in low mode at tt, ss and ff, every corner met (signoff sim of each bench at each corner, schematic, 2026-12-24). The transistors corrected 77.32, 49.82 and 59.51 % (high) and 69.09, 57.25 and 76.85 % (low), the model 63.48, 46.57, 58.93 and 61.38, 48.82, 70.59 %.

**Run.** loop_high at tt through `signoff sim`, and scratch runs of its ten-cycle deck and of the spur bench's lock deck, as listed.
