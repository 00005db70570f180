# Model: third pole above the reference behind the tune follower

**Failure.** Once the varactor channels moved onto the tune follower, vtune was loaded by the follower's gate alone (69 to 79 fF in the model bench's load runs at tt), where R3 and C3 had been sized for the varactors' 1.0 to 2.3 pF. The fitted R3 of 990 ohm and C3 of 0.26 pF then put the third pole near 480 MHz at tt and 400 to 570 MHz over the corners, above the 200 MHz reference. R3 gave 0.041 ps of jitter and almost no filtering of the reference ripple.

**Cause.** Below the third pole, C2, C3 and the load on vtune act as one capacitance behind R1, so their sum sets the R1-C2 pole and with it the phase margin at the top of the loop-gain spread. Lowering the third pole by adding C3 to the old C2 lowers that pole too. With R3 at 4 kohm and C3 at 1.2 pF the sum grows from 3.6 to 4.5 pF, the R1-C2 pole falls from 9.3 to 7.5 MHz, and the least phase margin falls from 56.6 to 46.7 deg. R3's noise power at vtune grows with R3 and with the share of C2 in that sum. R1 alone gives 0.078 ps of the 0.1 ps that R1 and R3 share, so R3 cannot grow far.

**Fix.** R1, C2, R3 and C3 were derived together, with C1 kept at 80 pF, by a grid search with the linear model. The search covered every mode, code and window point of the tt, ss and ff fits of commit 3d3cd04, with their trim table and load on vtune. The filter values were scaled to each corner by that fit's R1 and C2 against tt. The R1 and R3 jitter were taken at tt through the same transfers as the model bench's jitter estimate. The constraints were a third pole between 30 and 60 MHz at every corner, which sets it near 45 MHz at tt, a phase margin of 58 deg or more at every point, which keeps 3 deg over the 55 deg aimed for at the top of the gain spread, and room of 8 % or more to both bandwidth limits. The sum of C2, C3 and the load is held near 2.5 pF for the phase margin. Most of it is placed in C3, so R3 can stay at 2.25 kohm. R1 stays at 5 kohm, because the bandwidth then has about 10 % of room to each limit. The crossover is 3.1 MHz at the design loop gain, 1.9 MHz at the lowest gain and 3.8 MHz at the highest.

The candidates are compared in the table below (linear model on the fits, filter values as fitted at tt).

| C2, R3, C3 | R1-C2 pole at tt (MHz) | Third pole at tt, ss to ff (MHz) | Bandwidth (MHz) | Least phase margin (deg) | R1 jitter (ps) | R3 jitter (ps) |
|---|---|---|---|---|---|---|
| 3.22 pF, 0.99 kohm, 0.26 pF (before) | 9.3 | 477, 400 to 574 | 2.75 to 6.24 | 56.6 | 0.077 | 0.041 |
| 3.22 pF, 4 kohm, 1.2 pF | 7.5 | 31, 25 to 38 | 2.95 to 6.42 | 46.7 | 0.080 | 0.082 |
| 2.6 pF, 4 kohm, 0.6 pF | 10.1 | 59, 48 to 72 | 2.82 to 6.49 | 54.7 | 0.079 | 0.080 |
| 1.2 pF, 3.5 kohm, 0.95 pF | 14.7 | 44, 36 to 54 | 2.74 to 6.40 | 59.4 | 0.078 | 0.068 |
| 0.9 pF, 2.25 kohm, 1.5 pF (built) | 13.2 | 45, 37 to 55 | 2.75 to 6.36 | 58.3 | 0.078 | 0.054 |

The third row keeps 57.3 deg at tt but gives 54.7 deg at ss, where the R1-C2 and third poles sit 18 % lower. The fourth row filters the reference 1.6 dB better than the built filter, but it takes R1 and R3 to 0.104 ps together. The built filter's transimpedance to vtune at 200 MHz is 2.4 dB under that of the filter before. The smaller sum of capacitance gives back part of what the third pole takes off.

The model and spur benches gave the figures below with the built filter (schematic). The bandwidth and phase margin are the worst over both modes, every code and the window, and they agree with the derivation's figures within 0.01 MHz and 0.1 deg.

| Bench | Corner | Bandwidth (MHz) | Phase margin (deg) | R1, R3 jitter (ps) | Spur high, low (dBc) |
|---|---|---|---|---|---|
| model, spur | tt | 2.75 to 6.31 | 60.5 | 0.078, 0.053 | -73.7, -79.7 |
| model, spur | ss | 2.99 to 6.16 | 58.4 | | -73.2, -79.3 |
| model, spur | ff | 2.80 to 6.36 | 62.3 | | -76.6, -82.4 |

The spur bench still places 0.6 pF on vtune for the varactors, where the follower's gate is about 80 fF. That lowers the built filter's transimpedance at 200 MHz by 2.3 dB (2.9 dB for the filter before), so with the follower's load the spur would be about 2.3 dB higher than printed. The first spur run at ff passed the bench's 20 minutes on a loaded machine before its lock search ended, and the second run gave the figures above.

With the pump reference doubled in the bias block (the planted fault of that name), the model bench at ff, the corner of the highest bandwidth, gave 5.50 to 11.90 MHz and 51.9 deg. bandwidth_high_limit still fails against its 7 MHz.

**Run.** signoff sim signoff/regainclock.toml model and spur at tt, ss and ff (schematic), the model bench at ff on a copy with the planted fault, and the linear model on the fits of commit 3d3cd04 with the filter values changed.
