# Bias: start-up from enable takes microseconds

**Failure.** The committed bias block came within its bands (every current within 1 %, every tap and voltage within 2 mV of its operating point) 2.3 us after en at tt, 7.8 us at ss, 2.9 us at ff, 9.5 us at ss and -40 C and 9.9 us at ff and 125 C, against 1 us. At ff and 125 C the start timer opened the tap filters' bypass at 4.0 us, while the taps were still settling, so vvar1 then crept to its value through the 16 us filter.

**Cause.** Four parts were slow, found by probing the bias start-up bench (benches/bias.py):

1. The start-up pulled g down through a 0.5/8 um device, so at ss the core conducted only 0.5 us after en.
2. The amplifier ran on a 1 uA tail against roughly 15 pF on g (the gates of XM1, XM2 and XM3), and g drifted by millivolts for microseconds.
3. The tap string charges the three 20 pF filter capacitors and the varactor gates through its own resistance.
4. The timer ran from a 2.2 Mohm rhigh resistor, whose -2300 ppm/K made it 12.7 us at ss and -40 C and 4.0 us at ff and 125 C.

Once 1, 2 and 4 were fixed, the remaining tail is the string's own slowest mode, not a recovery of the core loop. At tt every output (the taps, vref and all five currents) decays with the same 0.24 to 0.27 us from 0.7 us on. A 5 uA step into sb2, with the core settled and the bypass held on, decays with 0.24 us (tt), with 0.225 us when the tap pass gates are 16 um, and with 0.09 us when the three filter capacitors are removed, so the filter capacitors make up about 60 % of it. The start-up's overshoot of string current acts as a charge boost, and the taps then sit above their values and decay with that constant. Its size depends on the corner, because XM3 runs in weak inversion when fast and hot and the same dip of g gives exponentially more current. At 0.4 us after en vvar2 was 17 mV high at tt, 33 mV at ss and 81 mV at ff and 125 C.

**Design as it stands.** The reference carries these changes (uncommitted):

- The start-up pull-down XMs3 is 2/1 um.
- The amplifier is 16 copies of the former one in fingers of the former widths (tail 16 uA), with an 8 pF capacitor. With 4 pF the core loop rang at -40 C in some of the attempts below.
- The tap string is two equal strings in parallel fed by 16 copies of XM1 (236 uA), which halves the string's constant, and the cascode bias copy (XMcr, XMk) is doubled with it. With the former 1 uA copy the currents moved by +0.6 % at ff and 125 C.
- The tap pass gates are 4 um.
- The timer is an rppd resistor of 0.8 Mohm on the same 5 pF.

The bias bench gave the settling below (signoff sim at tt, ss and ff, each with the crossing temperatures that the rows name, schematic, 2026-12-25). The "before" figures are the committed design in the same deck with a longer record (2026-12-24), because its timer opens after the 3.5 us that the bench records. The margin is the timer less the taps' settling time.

| Run | Before (us) | After (us) | Slowest tap, current | Timer (us) | Margin (us) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 2.31 | 1.05 | vvar2, ib_core | 2.29 | 1.24 | 2.3 |
| ss | 7.81 | 0.97 | vvar2, ib_core | 2.90 | 1.93 | 2.7 |
| ff | 2.94 | 1.27 | vvar2, ib_core | 1.81 | 0.54 | 92.4 |
| ss, -40 C | 9.49 | 1.34 | vvar1, ib_core | 2.90 | 1.56 | 80.5 |
| ff, 125 C | 9.94 | 1.24 | vvar2, ib_core | 1.87 | 0.63 | 2.3 |
| tt, -40 C | | 1.45 | vvar2, ib_core | 2.31 | 0.86 | 23.5 |
| tt, 125 C | | 1.30 | vvar2, ib_core | 2.34 | 1.04 | 2.1 |

The block misses 1 us at every run except ss, and the timer opens after the taps have settled at every run. At ss and -40 C vvar1 lags its string node, because its pass gates have little drive at 0.61 V with slow devices at -40 C.

The operating point moved against the committed design as listed below (operating points with en held high in the bench's deck, 2026-12-25). Currents are in percent and voltages in mV.

| Output | tt | ss | ff | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|
| ib_core | +0.046 | +0.019 | +0.052 | +0.016 | +0.166 |
| ib_sec | +0.045 | +0.019 | +0.051 | +0.016 | +0.164 |
| ib_cml | +0.049 | +0.021 | +0.056 | +0.017 | +0.181 |
| ib_cp | +0.049 | +0.021 | +0.056 | +0.017 | +0.181 |
| ib_drv | +0.049 | +0.020 | +0.056 | +0.017 | +0.179 |
| vvar0 | +0.23 | +0.27 | +0.25 | +0.08 | +1.04 |
| vvar1 | +0.32 | +0.26 | +0.35 | +0.11 | +1.33 |
| vvar2 | +0.44 | +0.26 | +0.49 | +0.15 | +1.73 |
| vmid | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| vsec | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| vref | +0.13 | +0.05 | +0.14 | +0.04 | +0.46 |

The shift at ff and 125 C does not come from the pass gates, which move vvar2 there by 0.06 mV between 1 and 4 um. It comes from the amplifier on g. Both designs carry an input offset from the leakage into g: the committed one a net 4.4 nA (5.2 nA from the 0.5/8 um start-up device less 0.8 nA from XMx1) over 7.9 uS, about 0.56 mV, and the present one 68 nA from the 2/1 um device over 127 uS, about 0.54 mV. These nearly cancel in the comparison, and the +0.18 % is left from the wider amplifier itself. With the former 0.5/8 um start-up device in the present design, whose leakage the wider amplifier no longer turns into offset, the currents sit 0.21 % below the committed ones. Two stacked 4/1 um devices in place of XMs3 bring the shift to +0.10 % and +1.02 mV, but ss then settles in 1.07 us.

The bench's supply current rose by 128 to 161 uA (143.5 uA at tt) over the five runs, of which the string takes 118 uA, the amplifier tail 15 uA and the cascode bias 1 uA by design.

**Attempts, not landed.** Each was a scratch copy of the reference in the bench's own deck (2026-12-25), run at tt, ss and ff at 125 C first and at the cold runs only when those three looked promising. The table gives the settling time in us.

| Attempt | tt | ss | ff, 125 C | ss, -40 C | ff |
|---|---|---|---|---|---|
| 1. XMs3 and Cc over 1/1 to 3/1 um and 4 to 8 pF (15 pairs), best worst case: 3/1 um, 4 pF | 0.80 | 1.11 | 1.06 | 2.16 | 2.23 |
| same, 3/1 um, 5.4 pF | 0.84 | 0.76 | 1.15 | 1.16 | 1.39 |
| same, 1/1 um, 8 pF | 0.48 | 1.73 | 1.14 | | |
| 2. Four strings (472 uA) | 1.24 | 2.04 | 1.54 | | |
| 3. Start-up pulls g to a PMOS replica diode, 8 sizes | 1.18 to 1.23 | 1.94 to 1.96 | 1.15 to 1.19 | | |
| 4. One string with a one-sided regulator, 4 pF | 0.76 | 1.20 | 0.81 | ringing | ringing |
| same, 8 pF | 0.88 | 1.39 | 0.72 | | |
| same, amplifier at 1 um length | 0.84 | 1.34 | 0.88 | | |
| 5. Attempt 4 with 10 kohm between g and XM3 | 1.20 | 1.63 | 0.90 | | |
| 6. Two stacked 4/1 um start-up devices | 1.06 | 1.07 | 1.24 | | |
| 7. vb1 pass gates 12 um | 1.09 | 1.17 | 1.24 | 1.13 | |
| 8. Filter capacitors 10 pF behind 1.6 Mohm (still 10 kHz) | 0.94 | 2.1 mV off at 3.5 us | 1.09 | | |

Attempt 1 shows the spread of the boost. A setting that stops the overshoot at one corner undercharges the string at another, and no setting brought tt, ss and ff at 125 C below 1.06 us. Attempt 2 loaded g with twice the gate area, so the core recovered more slowly and the overshoot grew. Attempt 3 limited the boost but left the string undercharged. In attempt 8 the leakage into vb0 through the doubled filter resistor at ss and 125 C left the tap 2.1 mV from its final value after the timer opened.

Attempt 4 kept one string (118 uA) and added a replica of the string at a sixteenth of its current (two XM1 fingers into the string's resistors at one sixteenth of their width), an amplifier comparing sb2 with the replica, and a 20/1 um PMOS into sb2 that only pushes current. Its ratio to the string spread by 0.14 % over the five runs, and it was set about 0.8 % below the string. It needs about 26 uA in place of 134 uA. It failed for three reasons. The single-stage amplifier's offset, from the unequal drain voltages of its pair, was 3 to 7 mV, so the replica had to sit well below the string. The boost device leaked enough at 125 C to raise sb2 by 0.8 mV while the timer ran. Most of all, the replica follows the core's current, so it only helps once g has settled, and at ss the core took 0.5 to 0.8 us to settle and rang at -40 C with 4 pF.

**Left open.** The rows bias_settling, bias_settling_slow_cold and bias_settling_fast_hot stand in signoff/pending, and the sequencer's bias wait, 1280 reference cycles (6.4 us) before, is now 360 cycles (1.8 us): 0.35 us over the slowest run, tt at -40 C (1.45 us, signoff sim at tt with --at temp=-40, schematic, 2026-12-25). The timer opens at 1.81 us or later, so the filters' bypass is still closed when the search's first count starts. From the same runs, 0.058 times the taps' summed error over their summed values (the high mode's sensitivity to the taps, code 2) was at most 5.75e-3 at 0.5 us, 7.6e-4 at 1.0 us and 8.2e-5 at 1.6 us, each at tt and -40 C, so the search's first count starts with the frequency within 0.01 % of its settled value against the 0.1 % asked; the logic's plant takes its tap tail from these figures. Meeting 1 us needs the string's slow mode shortened or cancelled at every run: more string current, smaller filter capacitors (a noise change), or a string regulator with a two-stage comparator behind a core loop that settles within about 0.3 us without ringing.

**Runs.** Bias start-up transients of the bias block on its loads (the core's reference diode and the follower on ib_core, the secondary driver's diode, the divider's CML diodes, the pump's and driver's diodes, both varactor blocks with gate_set high, and the secondary driver's gate resistors on vsec) with the operating point of each deck: `signoff sim signoff/regainclock.toml bias` at tt, ss and ff, schematic, 2026-12-25, and at tt with `--at temp=-40` and the tap traces of the runs at tt and ff (with their -40 and 125 C crossings), and the same deck from a scratch harness for the committed design's operating points and for the attempts at tt, ss, ff, ss at -40 C and ff at 125 C, schematic, 2026-12-25. The step response and the leakage figures come from scratch operating points and transients of that deck.

The bias bench in the clean-clone CI run of commit 8426d7e (2026-12-25) gave the same settling and timer figures as the table above at tt, ss, ff, ss at -40 C and ff at 125 C.

**The driver's larger sink, found in the run of commit a5fca55.** The secondary driver's tail filter needs its line recharged within the run-up, so the bias block's sink XMn2 for ib_sec grew four times (211 um by 4 um, 264 uA) with the driver's diode. Its gate sits on the filtered mirror line nf, beside the core's sink, and the line is recharged through the reference's 1 um bypass switches while the start timer runs. In the clean-clone CI run of commit a5fca55 ib_core now settles last at ff, 1.48 us after enable, and at 2.65 us at ff and 125 C, past the sequencer's 1.8 us bias wait (1.27 and 1.24 us before, when the taps were last); tt, ss and ss at -40 C moved by less than 0.02 us. Two remedies were run once, at ff with `signoff sim` (2026-12-25), and not landed: 4 um bypass switches on nf gave 1.43 us at ff and 1.49 us at ff and 125 C, and the sink at 105.6 um by 2 um (the same W/L in a quarter of the gate) gave 1.28 and 1.21 us, but its current came out 12 % lower at ff, which the driver's loop gain at ss (2.148 against 2.0) can't spare.
