# A held bank code drifts further than its reach over temperature and supply

**What failed.** The band search picks a code once, so each code's reach on each side of its mid-window frequency must exceed half the step to that neighbour, the 0.4 % search resolution and the drift of the held code from -40 to 125 C at 1.14 and 1.26 V. The first osc bench with this row printed a least margin of -1.68 % in high mode and -1.79 % in low mode at tt (schematic), with a held drift of 1.22 % and 1.62 % at code 3 and vtune 0.60 V.

**Cause.** Three effects add up. Scratch transients of the oscillator level at ss process, code 3 and vtune 0.60 V, split them:

| Change | High mode | Low mode |
|---|---|---|
| Supply 1.14 to 1.26 V, gate biases from the ladder | -0.54 % | -1.34 % |
| Supply 1.14 to 1.26 V, gate biases held at 0.8, 1.0 and 1.2 V | +0.10 % | -0.70 % |
| Core supply alone 1.14 to 1.26 V, -40 C | | -0.73 % |
| -40 to 125 C, gate biases held | -0.63 % | -0.30 % |

The ladder taps are fractions of vdd, so a higher supply puts more of each slice into inversion. In low mode the core is limited by its headroom, and its amplitude grows from 1.05 to 1.19 V with its supply, which lowers the large-signal frequency. Over temperature the varactor threshold falls by about 0.1 V. A small-signal sweep of the port admittance does not show these shifts (it moves +0.3 % over temperature in high mode), so the drift must be taken from transients.

**Fix, partial.** The bank step was cut to 0.55 of the first cut (about 1.5 % a code) and the varactor was enlarged, so one code now spans 3.4 to 3.7 %. The least margin rose to -1.16 % at tt, -1.17 % at ss and -1.30 % at ff (low mode worst, schematic, osc bench), but more span raises the drift with it (1.8 to 2.0 % in low mode), so the row is still missed. The remaining fix is a gate bias from a replica of the varactor threshold that does not follow vdd. It must reach the osc bench from the bias block, not from ideal sources, because its outputs follow the process and temperature of the corner. The low mode also needs a core amplitude that does not follow its supply.

**Attempt, scratch (2026-12-22).** Before drawing a threshold-tracking bias, its best case was simulated with ideal sources, at tt, low mode, code 3 and vtune 0.60 V at the four ends of temperature and supply: gate biases held at 0.80, 1.00 and 1.20 V whatever the supply gave a drift of 1.12 % (3.211 GHz at -40 C and 1.14 V, 3.176 GHz at 125 C and 1.26 V), and the same biases also falling 0.6 mV/K, as a threshold replica would move them, 1.08 %. The low-mode margin before drift is 0.82 % at tt (the osc bench's -1.16 % plus its 1.98 % drift), so even an ideal supply-independent, threshold-tracking bias leaves about -0.26 %. The supply dependence of the low-mode core amplitude (0.6 to 0.8 % alone) must go as well, by a core supply or amplitude loop that does not follow vdd, and neither is drawn yet.

**Shown by.** Rows held_margin_pct, high_held_drift_pct and low_held_drift_pct of the osc bench, which runs code 3 at vtune 0.60 V at the four ends of temperature and supply with the corner's process.

**Attempt, not landed (2026-12-22).** The varactor channels were moved onto an NMOS source follower of vtune (the slices' own 0.18 um device, 120 um at 62 uA), so they sit one threshold below vtune and the step of each slice falls at a fixed vtune whatever the threshold does. The gate biases then drop to 0.38, 0.55 and 0.80 V, which a current-mode bandgap reference (npn13G2 diodes, rppd string with one rsil segment for +0.35 mV/K) gives at 1.14 V as well, flat to 2.7 mV over supply. The same reference gave the bias block's current reference in place of the ladder tap, the low-mode core went to 2 mA so that its amplitude is set by current and not by vdd, and the band search resolution was taken as one count of its long count (0.195 %). Osc bench at tt, ss and ff (schematic, `signoff sim` of the work in progress, the last row with the held runs long):

| Slices (um) | Taps (V) | Held margin tt / ss / ff | Held drift high, low (tt) | Rows that moved out of their limits |
|---|---|---|---|---|
| 64/24/50 | 0.38/0.55/0.80 | -0.01 / -0.52 / -0.02 % | 0.49, 0.69 % | high_code_span 2.85 %, low_code_span 2.99 %, low_mode_other_gain 0.53 at ff |
| 74/28/58 | 0.38/0.55/0.80 | +0.22 / no value / +0.19 % | 0.46, 0.62 % | low_modal_q 7.92 at tt |
| 64/24/50 | 0.45/0.65/0.85 | +0.20 / -0.49 / +0.21 % | 0.42, 0.58 % | high_code_span 2.96 %, low_kvco_spread 17.1 % at ss |

The held drift fell from 1.6 to 2.0 % to about 0.5 to 0.7 % at tt, and the margin was met at tt and ff. The follower's gain of about 0.86 (body effect) costs code span, more varactor costs the low-mode Q, and at ss the high mode runs weak at -40 C and 1.14 V (primary swing 72 mV in a long run), which leaves a drift of 1.1 % there. None of these was resolved in the time, so the circuit change was not landed then; the fix below completes it.

**Fix (2026-12-23).** The attempt above is landed, with three more changes. The secondary driver's enable switch became a pass gate (osc-secondary-enable-switch.md), which cured the weak high mode at ss, -40 C, 1.14 V. Port admittance sweeps at tt (low mode, code 3, vtune 0.60 V, drive off, schematic) then split the tank's loss outside the coil: the varactor slices hold most of it, and in the kit's RF model of the slice device (rfmode=1) a slice loses mostly through its drains, so fewer and wider fingers raise the Q; but on the long top slice loss and tuning come together, and wider fingers there cut the span as much as they raise the Q. Each row below is the osc bench at tt, ss and ff (schematic, `signoff sim signoff/regainclock.toml osc --corner tt,ss,ff` of a copy of the working tree on 2026-12-23, high and low code span, low-mode modal Q at tt, least held margin):

| Varactor and bank | High span tt / ss / ff | Low span tt / ss / ff | Low Q (tt) | Held margin tt / ss / ff |
|---|---|---|---|---|
| attempt 5 slices 64/24/50 um, 1 um fingers, 1 pF coupling, pass gate | 2.85 / 2.87 / 2.87 % | 3.01 / 2.99 / 3.03 % | 8.31 | +0.10 / +0.03 / +0.09 % |
| the same with the follower's body on its source (isolated p-well) | 3.04 / 3.09 / 3.12 % | 3.22 / 3.23 / 3.11 % | 8.33 | -0.02 / -0.07 / -0.23 % |
| 1.25 pF coupling | 2.95 / 2.97 / 2.96 % | 3.09 / 3.09 / 3.11 % | 8.16 | +0.15 / +0.07 / +0.15 % |
| 1.5 pF coupling | 3.02 / 3.05 / 3.02 % | 3.16 / 3.17 / 3.17 % | 8.06 | +0.19 / +0.11 / +0.20 % |
| 2 um fingers on every slice, 1 pF coupling | 2.51 / 2.49 / 2.54 % | 2.58 / 2.54 / 2.62 % | 8.83 | -0.16 / -0.24 / -0.19 % |
| 4 um fingers on every slice, 1 pF coupling | 2.27 / 2.24 / 2.30 % | 2.32 / 2.28 / 2.37 % | 9.15 | -0.33 / -0.39 / -0.35 % |
| 1.5 pF, bottom slice 4 um fingers, middle slice 28 um, bank switches twice as wide, 100 kohm rhigh gate resistors | 3.00 / 2.99 / 3.02 % | 3.09 / 3.10 / 3.07 % | 8.36 | +0.27 / +0.20 / +0.24 % |
| the same with 200 kohm gate resistors | 2.99 / 2.98 / 3.01 % | 3.07 / 3.08 / 3.05 % | 8.39 | +0.27 / +0.20 / +0.22 % |
| the same with 100 kohm and a 34 um middle slice | 3.07 / 3.07 / 3.09 % | 3.16 / 3.18 / 3.15 % | 8.33 | +0.30 / +0.23 / +0.28 % |
| kept: 40 um middle slice | 3.14 / 3.15 / 3.16 % | 3.23 / 3.25 / 3.22 % | 8.30 | +0.34 / +0.26 / +0.32 % |

The follower with its body on its source (gain 0.97 in place of 0.88) gave span, but its gate-source voltage no longer carries the body effect that the slices' thresholds carry, and the low-mode drift rose to 0.73 to 1.07 %, so the body stays at vss. The kept sizes meet the held margin at every corner with a low-mode drift of 0.52 to 0.60 % (1.6 to 2.0 % before), and keep both code spans above 3 % and the low-mode modal Q above 8.2. The start-up fix that followed (osc-start-tap-sag.md: stiffer reference taps, strong tail-bias pass switches, low-mode runs settled 12 and 24 ns) moved the figures of the kept sizes to a held margin of +0.23 % tt, +0.47 % ss and +0.10 % ff, a low-mode drift of 0.60, 0.23 and 0.75 %, code spans of 3.15 to 3.17 % (high) and 3.24 to 3.26 % (low) and a low-mode modal Q of 8.31 (osc bench, schematic, `signoff sim` of commit 6294c18 on 2026-12-23). The padding capacitor was left alone: a smaller one would centre the bands higher (the low band's top is 3.303 GHz at ss against 3.28), but in a port admittance sweep at tt it cost 0.18 of low-mode Q for 10.5 um in place of 12.1 um.
