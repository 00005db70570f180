# Loop model

## 1. Design

The loop model replays the PLL one detector event at a time. At each reference
edge the detector sets up, at each feedback edge it sets down, and both are
cleared one reset pulse after the later of the two. The pump then delivers Icp
(1 + m/2) on up, Icp (1 - m/2) on down and the tristate leakage always, so a
phase error e gives a charge of Icp |e| plus the mismatch charge of the
overlap. The detector's zero-charge offset delays the earlier of its two
inputs, so that the net charge a period is zero at an error (fb minus
reference at the pins) equal to the offset. The loop bench takes it at the
lock vtune of its pre-run, linear between the measured points. Between events
the pump current is constant, and the filter's three capacitor voltages are
advanced exactly through the eigenvalues of its state matrix (one of them is
the integrator at zero). The oscillator phase is the integral of f(vtune(t)),
taken with twelve Gauss-Legendre nodes a segment, and every N-th oscillator
cycle gives a feedback edge one divider delay later.

The linearised loop used for the rows is

    G(f) = Icp / 2pi x Z(f) x Kvco / (j f) / N x exp(-j pi f / fref)

where Z is the third-order filter with the load on vtune and the
exponential is the detector's half-period sampling delay. Bandwidth is the
last fall of |G / (1 + G)| through -3 dB, and phase margin is taken at the
first crossing of |G| = 1 with the phase unwrapped from low frequency.

## 2. Parameters at a corner

The model bench (`signoff sim signoff/regainclock.toml model --corner C`)
measures every parameter at the corner and writes them to fit.json in its run
folder. The parameters come from these runs.

| Parameter | Run |
|---|---|
| Icp per trim, mismatch of each trim, leakage | pump DC sweeps of the spur bench at every trim, vtune 0.35, 0.60, 0.85 V, enabled and tristated |
| Reset pulse | detector and pump in lock, output held at 0.60 V, four reference periods |
| Zero-charge offset | detector, pump and filter of the spur bench at the trim in use, fb from the divider's last TSPC stage and output mux, the reference through its pin's source and wire, at vtune 0.35, 0.60 and 0.85 V |
| R1, C1, C2, R3, C3 | AC run of the loop filter, fitted to the third-order network within 2 % |
| Load on vtune | AC run of the varactor follower with both varactor blocks on its source, at 2.7 to 3.3 MHz, at 0.35, 0.60 and 0.85 V |
| f(vtune) per code | oscillator transients of codes 0, 3 and 7 at four vtune points, 0.35 to 0.85 V (10 ns in high mode, 20 ns in low mode, the osc bench's quick points), other codes interpolated |
| Divider latency | divider level driven at N x 200 MHz, each feedback edge tracked back to the input crossing that clocked it |

The pump's mismatch moves the detector's zero-charge point, and it differs
from trim to trim, so fit.json keeps the signed mismatch of every trim and the
model takes that of the trim in use (pump_fit, trim_mismatch). The worst of
them is kept beside the table and printed as pump_mismatch_pct.

The divider latency is a physical delay, not one taken modulo an input period.
Each feedback edge is followed back one stage at a time, to the last edge of
that stage's clock before it: the output mux, the TSPC stages (rising edges),
the fourth stage's clock gate in high mode, the converter (which follows cqp)
and the prescaler, whose slave latch opens as ip falls below in. Every stage of
a working divider answers within one period of its own clock, so each step
back finds the edge that clocked it. A scratch run of the model bench's
divider deck at tt (schematic, 2026-12-23) gave the delays below, in ps.

| Stage | High mode | Low mode |
|---|---|---|
| prescaler, ip falling to cqp - cqn | 36.5 | 60.6 |
| converter, cqp to ck1 | 149.9 | 137.0 |
| TSPC stage 1, ck1 to q1 | 85.1 | 86.3 |
| TSPC stage 2, q1 to q2 | 98.8 | 99.5 |
| TSPC stage 3, q2 to q3 | 93.3 | 93.7 |
| clock gate, q3 to ck4 | 129.1 | |
| TSPC stage 4, ck4 to q4 | 98.5 | |
| output mux to fb | 134.2 | 129.7 |
| whole latency | 825.4 | 606.7 |

The modulo figure used before read 122.2 and 137.9 ps, that is 4.5 and 1.5
input periods short, the half period coming from the rising input crossing it
was taken from. With the whole latency, the oscillator edge behind a feedback
edge that lags its reference edge by less than the latency lies before that
reference edge, so the pump pulse of that cycle can no longer move it.

The tuning curve of a code is a monotone cubic (PCHIP) through its points,
continued with its end slopes beyond the window. The other codes follow
from 1/f^2, which the binary bank moves by one step a code, linearly between
the measured codes a and b on either side (0 and 3, or 3 and 7), so

    1 / f(code, vtune)^2 = (1 - w) / f(a, vtune)^2 + w / f(b, vtune)^2,   w = (code - a) / (b - a)

Code 3 is measured because the step from 3 to 4 is the bank's MSB transition.

Since the varactor channels sit on the follower's source, vtune carries only
the follower's gate. The load is still taken near the crossover at each
operating point, and fit.json holds the largest over the window.

## 3. Interpolation check

The interpolation was checked once at tt against a sweep of all eight codes at
the five vtune points, one oscillator-bench transient a point (20 ns in high
mode, 24 ns in low mode), run outside CI on 2026-12-22 on the schematic. The
table gives the largest error of the interpolated codes against the measured
ones, the local Kvco compared on a 10 mV grid of both curves.

| Mode | Codes checked | Frequency error | Local Kvco error |
|---|---|---|---|
| high | 1 to 6 | 0.14 % | 1.0 % |
| low  | 1 to 6 | 0.03 % | 0.7 % |

The curves are taken with the oscillator bench's ideal bias sources. A scratch
run of high mode, code 3, at tt with the bias block of the whole IP (the loop
bench's oscillator deck) gave slopes within 2 % over 0.35 to 0.725 V and 12 %
steeper over the last step to 0.85 V.

## 4. Rows

The bench prints bw_min_mhz, bw_max_mhz and pm_min_deg, the worst over both
modes, all eight codes, and for each code vtune 0.35, 0.60, 0.85 V and the
vtune of its curve's least and greatest local Kvco. Each code runs at the trim
of the trim table, model/trim_table.json, which holds 8 entries a mode. Each
entry is the trim whose bandwidth over that code's window stays furthest inside
the bandwidth rows, in log terms, at the code's worst corner of tt, ss and ff.
A trim step is a fifth of the pump current, so the nearest trim to the design
gain at tt alone (pump.choose_trim, which the loop and spur benches use at
their lock point) put code 2 of high mode at 7.28 MHz at ff once the drawn
bank was in. Every corner reads the same table, as the registers do.

`make fits` runs the bench at tt, ss and ff, writes the fit of each corner to
tb/fits/CORNER.json and the trim table from all three;
`scripts/fits.py --table-only` chooses the table again from the committed
fits without simulating. `make model MODE=high`
runs the bench at CORNER, replays a 50 ps phase step on the model at the code
nearest the target and draws doc/model_high_CORNER.png, with the ten
transistor cycles of the loop bench where that corner's run is in build/.

## 5. Figures

The figures below were printed by `signoff sim signoff/regainclock.toml model`
on 2026-12-22, model fitted to the schematic. The varactor and core were being
revised during these runs, so two sets are given. The first set (05:57 to 06:26
UTC) has one circuit state throughout. In the second set, tt ran at 06:57 with
the varactor of 06:52 and found 2 of the 16 trim-table entries changed, while
the table, ss and ff came from the `make fits` run of 06:40 to 06:57.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bw_min_mhz, first set | 1.66 | 1.19 | 2.80 | at least 2.5 |
| bw_max_mhz, first set | 5.55 | 4.94 | 5.95 | at most 7 |
| pm_min_deg, first set | 48.4 | 48.4 | 50.2 | at least 50 |
| bw_min_mhz, second set | 2.44 | 1.76 | 2.29 | at least 2.5 |
| bw_max_mhz, second set | 5.47 | 4.73 | 6.41 | at most 7 |
| pm_min_deg, second set | 50.0 | 50.2 | 48.8 | at least 50 |
| Loop gain over every point, of the design, second set | 0.55 to 1.29 | 0.37 to 1.01 | 0.57 to 1.69 | 0.63 to 1.6 (plan) |
| Pump unit current (uA) | 51.1 | 42.4 | 62.2 | |
| Reset pulse (ps) | 181 | 255 | 134 | |

The least bandwidth is set at a window end, where the local Kvco of a code
falls to 0.4 to 0.6 of its value at 0.60 V, which sets the trim (high code 5 at
0.35 V at tt, low code 3 at 0.35 V at ff in the second set). The least phase
margin is set near the peak of a high-mode curve (0.53 to 0.68 V), with the
varactors' 1.0 to 2.3 pF on vtune pulling the third pole down to 30 to 35 MHz
where the plan counted 0.6 pF. The trim table cannot cure either, because it
holds one trim a code. Flatter Kvco over the window (R13) is needed for the
least bandwidth. For the phase margin R3 was halved to 1 kohm and C3 to 0.25 pF,
which the varactors' own load on vtune outweighs: the model bench at tt then
printed 53.6 deg (signoff sim of 2026-12-22, schematic), and the linear model on
that day's ss and ff fits 52.2 and 52.3 deg, against 49.1 and 49.3 deg before.

## 6. Ten-cycle correction on transistors

In the signoff run of commit efa1288 the ten transistor cycles of the loop
bench corrected 15 to 78 % of a 50 ps step over the corners, where the model of
the first set, at each corner's loop gain, corrects 26 to 53 %. The model needs a loop gain of
1.85 times its own for the 78 % of high mode at tt, and 0.27 times for the
15 % of low mode at ff, which would give bandwidths of 7.4 and 1.5 MHz at those
lock points. It meets both instead with a starting feedback period 0.038 %
short and 0.046 % long, about 2 ps a period, which the ten cycles add to the
correction as drift. So the spread comes from the start frequency, not from
the loop gain, and the model is started from the feedback period of the loop
bench's pre-run. In a loop bench run at tt on 2026-12-22 (pre-run period
4.99862 ns) that raises the model's correction from 46 to 64 %, against 87 %
on transistors.

The rest of that gap is not the loop gain either. Scratch runs at tt on
2026-12-22 moved the ten cycles' start: from a 0 ps step the transistors' error
drifted to -17.4 ps in ten cycles, and from -50 ps they corrected 11.7 % against
90 % from +50 ps, so half the difference, 51 %, is near the model's 47 %. The
push comes from the detector, whose flops time the divider's 143 ps fb edge
about 45 ps later than the reference pin's 50 ps edge, so the loop's own lock
point lies about 45 ps from zero error at the pins. With buffered detector
inputs and a 60 ps fb edge the model agreed within 19.7 % in high mode at tt,
but in low mode the ten cycles then carried the oscillator's slow start (its
frequency still falling about 0.03 MHz a nanosecond 30 ns after start at ss),
so that change is not landed yet; see the failure note on the ten-cycle gain.

The correction rows now count the loop alone. The drift that the pre-run's
feedback period gives with no loop action, k (T_fb - T_ref) by edge k, is taken
out of every error, and the correction is (e0 - e10) / e0 of what is left, so an
overshoot through zero reads more than 100 %. The bench prints the model's own
ten-cycle correction (model_correction_pct), taken the same way from the same
start. In loop_high at tt through `signoff sim` on 2026-12-23 (schematic, code 2,
trim 2) the pre-run's feedback ran 0.0482 % fast, 24.1 ps of drift over the ten
cycles. The transistors corrected 114.7 % and the model 50.8 %, with agreement_pct
40.1 %. The agreement is still scaled by the transistors' correction as
measured (86.2 ps, drift included), not by the 62.0 ps of the loop alone.

Two start effects of the oscillator went into the ten cycles until 2026-12-24:
the varactor gates, AC-coupled to their windings, fall with the windings'
common mode at start-up and creep back over about 150 ns, and the core's
tail line and the coupled gates of the secondary driver and the buffer
settle over 10 to 15 ns. The loop bench now starts the gates above their
taps by the fall that its search run measured, and takes the drift from the
period that the pre-run's spacings settle toward. In `signoff sim` of each
loop bench at each corner (schematic, 2026-12-24) the model then agreed
within 20.00, 4.12 and 18.99 % in high mode and 9.37, 11.10 and 12.76 % in
low mode at tt, ss and ff (doc/failures/loop-varactor-gate-start.md).

## 7. Tuning path in the jitter estimate

The oscillator's own noise is taken at the carrier at frozen bias points, which
can't see baseband noise on the nodes that set the varactors' capacitance or
the tails' current. Those nodes are counted from one baseband .noise of the
oscillator level at the lock point of the row (high mode, its code and vtune),
10 kHz to 100 MHz, whose output is a behavioural sum of every node's voltage
times its frequency sensitivity, 1 V for 1 Hz (benches/tuning_noise.sp). The
parts of one device that reach several nodes then add with their signs, and
the devices, which are independent, add in power. Each group of devices is
shaped by the loop's error transfer and drawn as its own source in
doc/phase_noise_tt.png.

The sensitivities come from eight quick oscillator runs at the lock point (10
ns, as the fit's points), a base run and one run a step. Each run prints the
bias of every sensed node, and the partial derivatives follow from solving the
shifts against the frequency changes, so a step that moves two nodes is read
correctly (a tail current also moves vch through the follower's mirror). The
tails are stepped at their bias ports and sensed at the tail devices' gates,
behind the pass switches, whose noise the port's voltage would misread. The
table gives the steps and the sensitivities of the model bench run at tt of
commit 10ae3d7 (schematic).

| Step | Node sensed | Sensitivity |
|---|---|---|
| 40 uA into vch | vch | +572 MHz/V |
| 5 uA drawn from ib_core | high-mode tail gate of the core (ghi) | +23 MHz/V |
| 5 uA drawn from ib_sec | tail gate of the secondary driver (gd) | +1241 MHz/V |
| 30 mV in series with vb0, vb1, vb2 | the four gates of that slice | -69, -99, -369 MHz/V |
| 0.3 uA into each secondary gate, out of each primary gate | share of each slice on the secondary | 0.96 |

The same deck's AC run from vtune gives the oscillator's gain at each
frequency, follower and gate lines included. It is 483 MHz/V at 10 kHz
and 0.92 of that at the crossover, because above the gate lines' pole
each gate follows vch through its slice's own capacitance. A fit gives a
doublet with its pole at 1.21 MHz and its zero at 1.33 MHz, inside the loop
bandwidth, and the follower's own pole at 156 MHz. The estimate's loop
transfer takes the fitted curve's slope (519 MHz/V at that vtune, 7 % above
the AC run's low-frequency gain) times this measured shape. The bandwidth and
phase-margin rows still take the curve's slope alone. Scaled by the shape of
the lock point, the least bandwidth at tt falls from 2.77 to 2.62 MHz and the
least phase margin from 58.9 to 58.0 deg (linear model on the fit of the same
run), so those rows need the gain at loop frequencies as well, measured at
their own points. In the linear loop at the row's lock point a
phase step leaves -0.80 % of its size at 1 us with the doublet, against
-0.85 % without, so the doublet adds no slow tail that the relock row could
see.

Flicker noise turns into phase noise through the ISF's mean (c0). One more
.noise point at 100 kHz at each of the 16 bias points gives the noise in
excess of white, which is weighted by each winding's c0 and falls as 1/f. The
mean squared ISF would bound it from above, but c0 is under 1 % of the ISF's
rms here, and that bound gave 1.50 ps in the run of commit f0b3308.
