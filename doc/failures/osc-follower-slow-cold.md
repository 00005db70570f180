# Varactor follower loses its gain at slow and cold

**What failed.** The varactor channels sit on vch, a source follower of vtune. With the slow models at -40 C and 1.14 V, vch fell to 4.8 mV at vtune 0.35 V and the follower's small-signal gain to 0.16 (0.45 at 0.40 V, 0.87 mid-window), so the local Kvco of code 3 at the bottom of the window fell to about half of its mid-window value and the loop bandwidth there under 2.5 MHz.

**Cause.** The follower was a 0.18 um device, 120 um wide, at 62 uA. Its gate-source voltage at slow and cold is 0.42 V at 62 uA and still 0.33 V at 2 uA, so at the bottom of the window vch meets ground whatever the current, and the sink (40 um at 1 um, moderate inversion) goes into triode. The follower's gain is then gm / (gm + gds of the sink), and the sink's gds in triode is many times the follower's gm.

**Attempts.** DC and AC sweeps of the follower on its real load (bias block, core reference diode, both varactor blocks) gave the figures below (scratch decks, schematic). The gain ratio is the gain at vtune 0.35 V over the gain at 0.60 V, at the slow-cold crossing. The load is the capacitance on vtune at 3 MHz at tt. The pole is the lowest -3 dB frequency of vch over vtune at any corner or crossing.

| Follower | Sink | vch at 0.35 V, slow-cold | Gain ratio | Load | Pole |
|---|---|---|---|---|---|
| 120 um at 0.18 um, 62 uA (first cut) | 40 um at 1 um | 4.8 mV | 0.18 | 79 fF | 77 MHz |
| 120 um at 0.18 um, 62 uA | 160 um at 0.5 um | 3.7 mV | 0.15 | | 85 MHz |
| 234 um at 0.35 um, 62 uA | 40 um at 1 um | 41 mV | 0.75 | | 93 MHz |
| 234 um at 0.35 um, 62 uA (kept) | 160 um at 0.5 um | 41 mV | 0.83 | 185 fF | 96 MHz |
| 234 um at 0.35 um, 37 uA | 160 um at 0.5 um | 50 mV | 0.90 | | 64 MHz |
| 468 um at 0.35 um, 62 uA | 160 um at 0.5 um | 54 mV | 0.91 | 365 fF | 100 MHz |

A wider sink alone does not help, because vch stays at ground. The 0.35 um device sits about 75 mV lower in gate-source voltage (73 mV at tt, 64 to 80 mV over the corners and crossings), and a sink in weak inversion saturates from about 40 mV at -40 C. Less current or a wider follower gains a little more, at a lower vch pole and more noise, or at twice the load on vtune. The kept follower's noise on vch, 10 kHz to 100 MHz at tt, is 50 uV rms against 53 uV for the first cut (.noise, scratch deck).

**Fix.** The follower is the top slice's own 0.35 um device (234 um, 62 uA) on a 160 um, 0.5 um sink. To keep every slice's step at the same vtune, the reference taps are raised by 78 mV (0.46, 0.63 and 0.88 V at tt) with the string's top unchanged. The resistor that lifted the top above vb2 was moved to the bottom of the string. Small-signal capacitance sweeps of one varactor through the follower then give the first cut's curve at tt within a few femtofarads, and at slow-cold the slope at vtune 0.35 V rose from 0.20 to 0.83 of its mid-window value. Quick oscillator runs at slow-cold gave 393 MHz/V for high-mode code 3 between 0.35 and 0.40 V, 468 MHz/V between 0.60 and 0.65 V and 290 MHz/V between 0.80 and 0.85 V.

The step of the two 0.18 um slices now follows a 0.35 um follower, so it moves with the difference of the two thresholds. That difference changed by 1 mV from 125 C to -40 C at ss and by 4 mV at ff.

The osc bench (schematic, `signoff sim` of this change, buffer outputs loaded with 90 fF) then gave the figures below against those of the clean-clone CI run of commit 60dee47 (first-cut follower, 30 fF). Every slow-cold and fast-hot Kvco row was met (section 4 of the crossing runs document).

| Row | tt | ss | ff |
|---|---|---|---|
| held_code_margin, % | 0.187 (0.227) | 0.434 (0.474) | 0.068 (0.096) |
| high_kvco_spread, % | 23.3 (21.4) | 17.7 (16.8) | 24.9 (23.8) |
| low_kvco_spread, % | 14.6 (12.9) | 11.6 (9.7) | 15.4 (15.2) |
| low_modal_q | 8.31 (8.31) | | |

The held margin and the spread moved the wrong way by 0.03 to 0.04 % and by 1 to 2 points, because the taps were raised by 78 mV while the follower moved vch by 64 to 80 mV over the corners, so the slices' steps do not sit exactly where they did.

The model bench at ss (schematic, `signoff sim`) saw 185 fF on vtune against 74 fF before and gave 2.89 to 5.77 MHz of bandwidth and 56.4 deg of phase margin, against 2.97 to 5.90 MHz and 56.7 deg in the CI run. The model bench was not rerun at tt and ff, and the fits and the trim table were not regenerated.

**Shown by.** The slow-cold and fast-hot Kvco rows of the osc bench, the rows held_code_margin, high_kvco_spread and low_kvco_spread, and the bandwidth and phase-margin rows of the model bench.
