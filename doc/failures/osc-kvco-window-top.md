# Local Kvco falls at the top of the tuning window

**What failed.** The local Kvco of code 3 over the window must stay within 15 % of its mean. The first-cut varactor gave 32 % in high mode at tt and 42 % at ss, and its span of one code was 2.7 % against 3 %.

**Cause.** A slice's capacitance step sits where its gate-to-vtune voltage is about 0.5 V, so a step at the top of the window (vtune 0.85 V) needs a gate bias of about 1.35 V, above vdd. The tank swing also spreads each step over several hundred millivolts of vtune, so the slope of the sum peaks between 0.6 and 0.725 V and falls by about a third toward 0.85 V. At ss the threshold is lower at 125 C and the ladder taps are lower at 1.14 V, so every step moves down and the top of the window loses more.

**Attempts.** Scratch transients of the oscillator level at tt, code 3, five points from 0.35 to 0.85 V, gave these figures.

| Slices (width at length, per side) | Gate biases (x vdd) | High spread | Low spread | High span |
|---|---|---|---|---|
| 32, 32, 112 um at 0.18 um (first cut) | 0.667, 0.833, 1.0 | 32.2 % | 13.7 % | 3.00 % |
| 32, 32, 160 um at 0.18 um | 0.667, 0.833, 1.0 | 25.7 % | 13.7 % | 3.22 % |
| 48, 16, 160 um at 0.18 um | 0.667, 0.833, 1.0 | 24.0 % | 15.5 % | 3.00 % |
| 32, 32 um at 0.18 um, 58 um at 0.35 um | 0.733, 0.883, 1.0 | 31.2 % | 20.5 % | 4.23 % |
| 48, 32 um at 0.18 um, 58 um at 0.35 um | 0.667, 0.833, 1.0 | 27.7 % | 15.6 % | 4.15 % |
| 48, 32, 24 um at 0.18 um, 40 um at 0.5 um | 0.667, 0.833, 1.0 | 31.2 % | 21.1 % | 5.18 % |
| 40, 24 um at 0.18 um, 50 um at 0.35 um | 0.667, 0.833, 1.0 | 26.0 % | 14.2 % | 3.72 % |
| 64, 24 um at 0.18 um, 50 um at 0.35 um (kept) | 0.667, 0.833, 1.0 | 20.5 % | 10.5 % | 3.96 % |

The threshold of sg13_lv_nmos falls with length (about 0.46 V at 0.18 um, 0.38 V at 0.35 um and 0.33 V at 1 um, at 0.6 V of back bias and equal current density), so a long top slice moves its step up without a higher bias. A longer slice has more channel resistance and lowers the modal Q. With 48 and 32 um at 0.18 um below a 58 um slice at 0.35 um the low-mode Q fell to 8.00 against 8.2, an 88 um bottom slice gave 8.14, and the kept sizes give 8.28 (port admittance sweeps at tt).

**Fix.** The kept slices meet the span rows at every corner and lower the spread at tt and ss, but no size or length tried brings the high mode under 15 %, and at ff (-40 C, 1.26 V) the steps move up and the bottom of the window loses slope in both modes. A gate bias that tracks the varactor threshold and does not follow vdd keeps the steps in place over the corners, and is the remaining lever.

**Shown by.** Rows high_kvco_spread, low_kvco_spread, high_code_span and low_code_span of the osc bench.
