# regainclock

regainclock is a dual-mode integer-N charge-pump PLL for the forwarded clock of a
die-to-die link, on IHP SG13G2 at 1.2 V. A 200 MHz reference gives 6.4 GHz
(N = 32, high mode, for 12.8 Gb/s DDR lanes) or 3.2 GHz (N = 16, low mode).
Both modes come from one LC oscillator on a double-tuned transformer whose two
resonances sit 2:1 apart. Low mode is the primary-dominated resonance, which
the core alone excites. High mode is the secondary-dominated resonance,
selected by a secondary driver that drives the secondary winding in antiphase
to the primary and adds a cross-coupled pair on the secondary. No switch sits
in the tank for the mode.

## 1. Block diagram

```
 ref 200 MHz --> PFD (TSPC) --up/dn--> CP (3-bit trim) --> filter (3rd order) --vtune--+
                  ^                                                                     |
                  | fb                                                                  v
   div mux <-- TSPC/2 x4 <-- CML-to-CMOS <-- CML /2 <-- tank buffer <-- oscillator: core, varactors,
   (bypasses the fourth stage in low mode)               |                banks, transformer, sec. driver
                                                         +--> CML driver --> clk_p/clk_n, 100 ohm
 bandgap reference --> bias generator --> every tail current and the varactor gate biases
```

The varactor channels sit on a source follower of vtune (circuits/tune_follower.sp), one
threshold below it, so their gate biases are low, fixed voltages from the bandgap reference
(circuits/reference.sp) and do not follow vdd. The follower is the varactor's own device, so
the step of each varactor slice stays at a fixed vtune over process and temperature, and a
bank code chosen at start-up holds over temperature and supply.

Each gate bias leaves the reference through a 10 kHz filter (0.8 Mohm rhigh onto 20 pF),
because the bandgap amplifier's noise from 100 kHz to 1 MHz moves the varactors where the
loop removes little of it. The gate line of the bias block's sink mirror, which feeds the
core's and the secondary driver's tails, is filtered the same way. Pass gates short the
filter resistors until a start timer in the reference runs out (1.81 to 2.90 us after the
bias is enabled on a settled supply, over the corners and the crossings at -40 and 125 C),
so the taps and the mirror follow the bandgap while it settles. Release rst_n only once
every supply has settled, because the timer runs from en_bias, which the logic asserts on
the first reference edge after reset. The bias block comes within its bands (every current
within 1 %, every tap within 2 mV) 0.92 to 2.65 us after enable, slowest at ff and 125 C
(bias bench, schematic, clean-clone CI run of commit ebbd76f). The sequencer holds the band
search for 360 reference cycles (1.8 us) after it enables the bias, which cold start pays,
so at ff and 125 C the search starts before the bias has settled; the bias settling rows
stay open on signoff/pending. The search may run with the filters still bypassed. The bias
stays on in standby, so wake and mode changes do not wait.

The secondary driver's tails mirror a 264 uA diode, and their gate line sits behind its own
filter (about 250 kohm onto 10 pF and the tails' 7 pF, all to vdd, a pole near 40 kHz), so
that the noise of the diode and of the bias block's sink reaches them only far below the
loop's crossover. The diode carries its current in every state, so that the bias block's sink,
whose filtered gate line the core's sink shares, never sees its drain collapse. The tails'
line rests at vdd while the driver is off, and a transmission gate shorts the filter's
resistor while the logic's drv_fast is high, from the driver's enable until the detector
starts, so that each start recharges it within the run-up (24 reference cycles in high mode,
16 in low mode). With the core off after it has run, the same line
opens each varactor gate's resistor at its tap, so that the coupling capacitors keep their
charge through standby and the hold of a mode change, and the gates come back to their taps
with the primary's common mode when the core starts again. gate_set ties the gates to their
taps only from reset through the core's first start.

The pump steers each trim group's sources between out and a replica node, vrep, which a
buffer holds at out. An amplifier sets the PMOS sources' shared gate line, vgp, so that a
replica unit's up and down currents match at out's voltage, and trim groups are switched in
series with their sources, so that no switch sits between vgp and the gates. The sources run
into vrep in standby as well, so vgp holds and the current is there from the first comparison
after a wake. The amplifier's loop keeps 55 deg of phase margin or more over the corners and
the crossings at -40 and 125 C (16 pF on vgp; scratch AC runs, schematic). With the driver's
diode and the pump's sources on, standby draws 1.45 to 1.88 mA over the corners (model bench,
clean-clone CI run of commit ebbd76f).

Every block is a hand-written SPICE subcircuit on the kit's devices in
circuits/, one block a file, with the reason for each size beside the device
and estimated wire loads as named capacitors. The levels above the blocks
(oscillator, divider, pll) are in circuits/levels/. The switched capacitor
bank and the secondary driver, which set this oscillator apart, are drawn
(section 3), and every bench that holds them simulates their extracted
netlists in place of the schematic. The logic (sequencer, band
search, fb-clocked counter, lock detector, registers with the trim table) is
SystemVerilog in rtl/. The loop model in model/ is an edge-by-edge loop and
its linearisation, fitted at each corner to block runs of the same netlists.

## 2. Results

<!-- results: generated by scripts/results.py; do not edit by hand -->
Every figure below was printed by `signoff run signoff/regainclock.toml in a clean clone on 2026-12-26 (commit 16c5a95)`, from configured and schematic netlists (the drawn bank and sec_driver extracted in every bench that holds them), at the
corners named (a star marks a crossing or mismatch samples at that process corner). A blank cell
was not measured. The Met column is the run's own verdict on the row over its corners, and
rows that are not met are listed in signoff/pending.

| Row | Limit | Unit | tt | ss | ff | Met |
|---|---|---|---|---|---|---|
| high_band_bottom | <= 6.24 | GHz | 6.003 | 5.945 | 6.05 | yes |
| high_band_top | >= 6.56 | GHz | 6.706 | 6.701 | 6.698 | yes |
| high_band_overlap | >= 0 | % | 2.317 | 2.075 | 2.56 | yes |
| low_band_bottom | <= 3.12 | GHz | 3.013 | 2.966 | 3.043 | yes |
| low_band_top | >= 3.28 | GHz | 3.368 | 3.344 | 3.37 | yes |
| low_band_overlap | >= 0 | % | 2.321 | 2.209 | 2.428 | yes |
| high_mode_rejection | >= 30 | dB | 81.79 | 88.22 | 76.03 | yes |
| low_mode_rejection | >= 30 | dB | 81.76 | 83.19 | 82.64 | yes |
| jitter | <= 1.5 | ps | 0.1977 |  |  | yes |
| jitter_stretch | <= 1 | ps | 0.1977 |  |  | stretch, met |
| supply_jitter | <= 4 | ps |  | 0.5371 |  | yes |
| spur_high | <= -42 | dBc | -76.24 | -74.17 | -77.68 | yes |
| spur_low | <= -42 | dBc | -82.25 | -81.69 | -83.82 | yes |
| spur_high_mismatch | <= -42 | dBc | -75.97* |  |  | yes |
| bandwidth_low_limit | >= 2.5 | MHz | 2.748 | 2.727 | 2.974 | yes |
| bandwidth_high_limit | <= 7 | MHz | 5.842 | 5.174 | 6.587 | yes |
| phase_margin | >= 50 | deg | 60.74 | 60.23 | 61.17 | yes |
| relock | <= 1.5 | us | 1.03 | 1.12 | 0.81 | yes |
| cold_start | <= 5 | us | 5.025 | 5.375 | 4.605 | stretch, missed |
| power_high | <= 35 | mW | 31.4 |  |  | yes |
| power_low | <= 20 | mW | 15.45 |  |  | yes |
| driver_power_high | reported | mW | 20.83 | 16.37 | 25.73 | reported |
| driver_power_low | reported | mW | 21.17 | 17.16 | 25.82 | reported |
| driver_swing_high | >= 400 | mV | 547.8 | 439.5 | 598.5 | yes |
| driver_swing_low | >= 400 | mV | 629.1 | 534.5 | 679.3 | yes |
| lock_high_typical | <= 20 | ps | 0.67 |  |  | yes |
| lock_high | <= 20 | ps | 0.67 | 10.45 | 1.58 | yes |
| count_high | <= 0 | cycles | 0 | 0 | 0 | yes |
| correction_high | >= 1 | % | 46.68 | 52.26 | 72.69 | yes |
| lock_low_typical | <= 20 | ps | 0.69 |  |  | yes |
| lock_low | <= 20 | ps | 0.69 | 12.1 | 1.39 | yes |
| count_low | <= 0 | cycles | 0 | 0 | 0 | yes |
| correction_low | >= 1 | % | 78.43 | 57.05 | 73.05 | yes |
| model_agreement_high | <= 20 | % | 10.08 | 3.76 | 18.33 | yes |
| model_agreement_low | <= 20 | % | 16.66 | 13.48 | 11.96 | yes |
| logic_bench | <= 0 | tests | 0 |  |  | yes |
| logic_reset | <= 0 | bits | 0 |  |  | yes |
| flow_routing | <= 0 | violations | 0 |  |  | yes |
| flow_antenna | <= 0 | violations | 0 |  |  | yes |
| setup_slow | >= 0 | ns | 0.5766 |  |  | yes |
| hold_slow | >= 0 | ns | 0.2706 |  |  | yes |
| setup_fast | >= 0 | ns | 1.692 |  |  | yes |
| hold_fast | >= 0 | ns | 0.113 |  |  | yes |
| divide_high | >= 31.99 and <= 32.01 |  | 32 | 32 | 32 | yes |
| divide_low | >= 15.99 and <= 16.01 |  | 16 | 16 | 16 | yes |
| prescaler_slow | >= 1.99 and <= 2.01 |  | 2 | 2.001 | 2 | yes |
| prescaler_fast | >= 1.99 and <= 2.01 |  | 2 | 2 | 2 | yes |
| tspc_fast | >= 3.99 and <= 4.01 |  | 4 | 4 | 4 | yes |
| divider_current_high | <= 3 | mA | 2.572 |  |  | yes |
| divider_current_low | <= 1.8 | mA | 1.601 |  |  | yes |
| pump_mismatch | <= 3 | % | 0.7263 | 1.035 | 0.9367 | yes |
| pump_leakage | <= 2 | nA |  | 1.21 |  | yes |
| detector_reset_short | >= 100 | ps | 140.7 | 186.2 | 109.1 | yes |
| detector_reset_long | <= 200 | ps | 140.8 | 186.7 | 109.1 | yes |
| pump_current | <= 1.5 | mA | 1.354 |  |  | yes |
| pump_trim_mismatch | <= 3 | % | 0.7268 | 0.9877 | 1.128 | yes |
| high_mode_gain | >= 2 |  | 2.829 | 2.325 | 3.351 | yes |
| low_mode_gain | >= 2 |  | 3.013 | 2.099 | 4.145 | yes |
| high_mode_other_gain | <= 0.5 |  | 0.05695 | 0.03798 | 0.08231 | yes |
| low_mode_other_gain | <= 0.5 |  | 0.2842 | 0.1872 | 0.4115 | yes |
| high_kvco_spread | <= 15 | % | 23.03 | 18.67 | 22.82 | no |
| low_kvco_spread | <= 15 | % | 14.59 | 11.19 | 16.02 | no |
| high_code_span | >= 3 | % | 3.341 | 3.225 | 3.461 | yes |
| low_code_span | >= 3 | % | 3.239 | 3.249 | 3.3 | yes |
| high_pushing | <= 100 | MHz/V |  | 30.95 |  | yes |
| high_modal_q | >= 6.1 |  | 5.195 |  |  | no |
| low_modal_q | >= 8.2 |  | 8.25 |  |  | yes |
| high_wake_start | <= 0.05 | % | 0.002977 | 0.009402 | 0.02662 | yes |
| high_change_start | <= 0.05 | % | 0.05266 | 0.06049 | 0.03935 | no |
| held_code_margin | >= 0 | % | 0.1042 | 0.3818 | 0.01844 | yes |
| chain_swing_high | >= 400 | mV | 647.4* | 524.4* | 666.6* | yes |
| chain_swing_low | >= 400 | mV | 696.3* | 670.3* | 693.1* | yes |
| chain_divide_high | >= 31.99 and <= 32.01 |  | 32* | 32* | 32* | yes |
| chain_divide_low | >= 15.99 and <= 16.01 |  | 16* | 16* | 16* | yes |
| divide_high_slow_cold | >= 31.99 and <= 32.01 |  |  | 32* |  | yes |
| tspc_fast_slow_cold | >= 3.99 and <= 4.01 |  |  | 4* |  | yes |
| divide_high_fast_hot | >= 31.99 and <= 32.01 |  |  |  | 32* | yes |
| divide_low_fast_hot | >= 15.99 and <= 16.01 |  |  |  | 16* | yes |
| prescaler_slow_fast_hot | >= 1.99 and <= 2.01 |  |  |  | 2* | yes |
| divide_low_slow_cold | >= 15.99 and <= 16.01 |  |  | 16* |  | yes |
| driver_swing_fast_hot | >= 400 | mV |  |  | 418.7* | yes |
| pump_mismatch_fast_hot | <= 3 | % |  |  | 1.714* | yes |
| detector_reset_long_slow_cold | <= 200 | ps |  | 185.1* |  | yes |
| pump_static_offset | <= 10 | ps | 5.636 | 20.39 | 3.161 | no |
| pump_idle_swing | <= 2 | mV | 0.0002903 | 0.004526 | 0.0004553 | yes |
| pump_idle_swing_slow_cold | <= 2 | mV |  | 0.000191* |  | yes |
| pump_start_periods | <= 2 |  | 1 | 1 | 1 | yes |
| pump_start_periods_slow_cold | <= 2 |  |  | 1* |  | yes |
| lock_error_slow_cold | <= 20 | ps |  | 9.039* |  | yes |
| slow_cold_high_c0_kvco_bottom | >= 296 and <= 821 | MHz/V |  | 511.6 |  | yes |
| slow_cold_high_c0_kvco_top | >= 296 and <= 821 | MHz/V |  | 320.8 |  | yes |
| slow_cold_high_c3_kvco_bottom | >= 247 and <= 684 | MHz/V |  | 463.4 |  | yes |
| slow_cold_high_c3_kvco_top | >= 247 and <= 684 | MHz/V |  | 295.6 |  | yes |
| slow_cold_high_c7_kvco_bottom | >= 247 and <= 684 | MHz/V |  | 407.6 |  | yes |
| slow_cold_high_c7_kvco_top | >= 247 and <= 684 | MHz/V |  | 268.2 |  | yes |
| slow_cold_low_c0_kvco_bottom | >= 148 and <= 410 | MHz/V |  | 255.7 |  | yes |
| slow_cold_low_c0_kvco_top | >= 148 and <= 410 | MHz/V |  | 216.9 |  | yes |
| slow_cold_low_c3_kvco_bottom | >= 124 and <= 342 | MHz/V |  | 230.9 |  | yes |
| slow_cold_low_c3_kvco_top | >= 124 and <= 342 | MHz/V |  | 194.2 |  | yes |
| slow_cold_low_c7_kvco_bottom | >= 124 and <= 342 | MHz/V |  | 201.4 |  | yes |
| slow_cold_low_c7_kvco_top | >= 124 and <= 342 | MHz/V |  | 172.2 |  | yes |
| fast_hot_high_c0_kvco_bottom | >= 261 and <= 691 | MHz/V |  |  | 480.4 | yes |
| fast_hot_high_c0_kvco_top | >= 261 and <= 691 | MHz/V |  |  | 353.5 | yes |
| fast_hot_high_c3_kvco_bottom | >= 217 and <= 576 | MHz/V |  |  | 444.6 | yes |
| fast_hot_high_c3_kvco_top | >= 217 and <= 576 | MHz/V |  |  | 337 | yes |
| fast_hot_high_c7_kvco_bottom | >= 217 and <= 576 | MHz/V |  |  | 401.6 | yes |
| fast_hot_high_c7_kvco_top | >= 217 and <= 576 | MHz/V |  |  | 315.4 | yes |
| fast_hot_low_c0_kvco_bottom | >= 131 and <= 345 | MHz/V |  |  | 230.3 | yes |
| fast_hot_low_c0_kvco_top | >= 131 and <= 345 | MHz/V |  |  | 221.7 | yes |
| fast_hot_low_c3_kvco_bottom | >= 109 and <= 288 | MHz/V |  |  | 211.5 | yes |
| fast_hot_low_c3_kvco_top | >= 109 and <= 288 | MHz/V |  |  | 202.3 | yes |
| fast_hot_low_c7_kvco_bottom | >= 109 and <= 288 | MHz/V |  |  | 190.3 | yes |
| fast_hot_low_c7_kvco_top | >= 109 and <= 288 | MHz/V |  |  | 183.1 | yes |
| high_model_free_run | <= 0.5 | % | 0.028 | 0.0327 | 0.0024 | yes |
| low_model_free_run | <= 0.5 | % | 0.003 | 0.0106 | 0.0012 | yes |
| jitter_tuning_path | <= 0.12 | ps | 0.1122 |  |  | yes |
| bias_settling | <= 1 | us | 1.054 | 0.9191 | 1.477 | no |
| bias_settling_slow_cold | <= 1 | us |  | 1.359* |  | no |
| bias_settling_fast_hot | <= 1 | us |  |  | 2.651* | no |
| pump_reference_typical | >= 45 and <= 55 | uA | 50.03 |  |  | yes |
| bias_timer_margin | >= 0 | us | 1.234 | 1.977 | 0.5243 | yes |
<!-- end of results -->

The lock rows come from two runs of the loop bench at each corner, as the
specification allows. The residual phase error comes from the settling run, in
which the oscillator and dividers are behavioural and fitted to transistor
runs at that corner, and the detector, pump, filter and bias are transistors.
Count, correction and power come from ten reference cycles with every block as
transistors, started in lock after a 30 ns warm-up. The correction counts the loop
alone and keeps its sign. The drift that the pre-run's feedback period gives with
no loop action is taken out of each edge's error, and (e0 - e10) / e0 reads an
overshoot through zero as more than the whole step. The bandwidth, phase-margin
and jitter rows are the loop model's, fitted at each corner to block runs of
the same netlists; the jitter figures are an estimate from .noise and the impulse
sensitivity function, shaped by the loop, not the jitter of a noiseless run
(doc/phase_noise_tt.png draws it by source). The logic rows come from the
cocotb cases and the Icarus reset test around the fitted model, and the flow
rows from the logic routed by the kit's stock OpenROAD flow and timed with its
extracted parasitics. Relock and cold start come from the model bench: the
standby droop and the wake up to the detector's first comparison are transistor
runs at the corner, with the logic acting through d_cosim in the wake, and the
loop model takes over from there; cold start is the logic on its plant, which
advances the same model, with the sequencer's 1.8 us bias wait. The bias rows
come from the bias bench, one start-up transient of the bias block on its loads
at each corner and crossing. That run ended SIGNOFF OPEN: every row not met is
listed in signoff/pending with its best figure and attempts (the frequency
after a change from low mode into high mode stands 0.053 % and 0.060 % off at
tt and ss against 0.05 %, doc/failures/osc-wake-start-offset.md; the bias block
settles in 0.92 to 2.65 us at its rows' corners and crossings against 1 us,
slowest at ff and 125 C since the driver's sink grew,
doc/failures/bias-start-up-time.md), every fault was caught (the doubled pump
reference read as 99.8 uA against 55 uA at tt), and bank.toml and sec_driver.toml
ended SIGNOFF PASS. Relock is met at every corner (1.03, 1.12 and 0.81 us at
tt, ss and ff), now that the varactor gates keep their charge while the core
is off (doc/failures/relock-gate-kick.md). The oscillator's and the whole IP's
transient decks run on KLU, and every ngspice run waits for one of as many
slots as there are cores, served in order with the longest runs first. The
whole CI run took 84.3 wall minutes and 550.4 CPU minutes on 8 cores (spec
71.5, faults 10.6), against 144.2 and 976.8 for commit 69546c6 on a machine of
the same kind, and a second run of the same decks (commit 884ffb2) 90.4 and
594.0; that is within CI's 120 minutes, but far above the 40 wall
minutes and the 150 CPU minutes that CI should stay within
(doc/failures/ci-run-time-outs-under-load.md,
doc/failures/ci-whole-run-cost.md). There the osc bench ended 34 to 43 minutes
after its start and the model bench 41 to 48, the model bench at tt past half
of its 90-minute limit. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), is generated from the same run by `make
datasheet`, with each figure marked model, schematic or extracted. The loop
benches started the varactor gates where the oscillation leaves them, which the
other benches' frequency runs do not yet do
(doc/failures/loop-varactor-gate-start.md). The plots doc/lock_high_tt.png
(settling run, behavioural oscillator and divider) and doc/model_high_tt.png
(model against the ten transistor cycles) were drawn from that run's folders
by `benches/loop.py high --plot ... --from` and `benches/model.py --replay
high ... --transistors`, without simulating again, and doc/phase_noise_tt.png
is the one that the run's model bench drew at tt.
doc/tuning_tt.png was drawn by `benches/osc.py --plot` at tt from
the schematic netlist of the CI run of commit 60dee47, before the bank and the
secondary driver were drawn.

## 3. Drawn blocks

The switched capacitor bank and the secondary driver are drawn by layout/bank.py
and layout/sec_driver.py, short klayout.db scripts on the kit's PCells.
`make layout` draws both into build/layout/, runs `signoff run` on
signoff/bank.toml and signoff/sec_driver.toml (DRC with the kit's KLayout deck,
LVS and capacitance extraction with Magic and Netgen, and the block's own row)
and draws doc/layout_bank.png and doc/layout_sec_driver.png.

The bank's a-side and b-side capacitors are mirrored about the differential
axis with the bit switches in a column between them. The tank connections are
two 3 um TopMetal2 buses over the capacitors' top plates, and the fixed
capacitor is split into two halves facing opposite ways, so a and b carry the
same load. The driver's pairs form a block of five rows, the antiphase row
between two cross-coupled rows above it and two below, in ABBA and BAAB groups
with end dummies. Each dp or dn line is shared by the rows on either side of
it, and dp and dn go up to TopMetal2 on straps at the block's two ends. The
tail mirror is one array of five rows beside the block with Md in the middle
row, and the four units of the tails' filter capacitor lie over it. Each PMOS
group has its own well tie ring, and a substrate ring surrounds each cell.

Every bench that holds the two blocks (osc, spur, model, loop_high and
loop_low) simulates build/layout/CELL.spice, which `make drawn` writes from
Magic's extraction with its fingers merged into multi-finger devices
(layout/fingers.py). The merged devices keep the model's own estimate of the
gate-to-contact capacitance, which Magic's rules for this kit do not find
(doc/failures/layout-extracted-fingers.md). The other blocks are still
schematics with estimated wire loads.

The drawn blocks' own figures below come from the clean-clone CI run of
commit a5fca55 (extracted). The driver's wiring grew with the tails' filter,
whose four MIMs and line sit over the tail array; on dp and dn it fell from
87.9 to 81.5 and 82.1 fF (doc/failures/layout-sec-driver-compact-array-capacitance.md).

| Block | Area | Wiring | DRC | LVS | Row | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|
| bank | 4263 um2 | 214.9 fF | 0 errors | match | dnl, at most 0.2 LSB | 0.0427 | 0.0408 | 0.0447 |
| sec_driver | 12660 um2 | 1223.4 fF | 0 errors | match | high_loop_gain, at least 2 | 2.630 | 2.148 | 3.126 |

The extraction lowered the band edges, because each bank switch couples its
inner nodes through the PCell's own strips and the drawn driver adds about
88 fF on each secondary node. The bank's bit capacitors grew 12 % in area, its
fixed capacitor and the core's primary pad were resized, and the secondary
driver's reference rose from 1.2 to 1.32 units (doc/design_review.rst,
section 5). The table below sets the band edges of the schematic, from the
clean-clone CI run of commit 7cea97b, beside those of the extracted blocks with
these changes, from the run of commit 793c117.

| Row | Limit | Schematic tt | ss | ff | Extracted tt | ss | ff |
|---|---|---|---|---|---|---|---|
| high_band_bottom | <= 6.24 GHz | 5.987 | 5.915 | 6.041 | 6.005 | 5.949 | 6.049 |
| high_band_top | >= 6.56 GHz | 6.677 | 6.649 | 6.68 | 6.708 | 6.705 | 6.695 |
| high_band_overlap | >= 0 % | 2.203 | 2.038 | 2.383 | 2.289 | 2.059 | 2.52 |
| low_band_bottom | <= 3.12 GHz | 2.994 | 2.945 | 3.027 | 3.017 | 2.971 | 3.047 |
| low_band_top | >= 3.28 GHz | 3.341 | 3.311 | 3.35 | 3.374 | 3.351 | 3.376 |
| low_band_overlap | >= 0 % | 2.294 | 2.188 | 2.395 | 2.331 | 2.216 | 2.441 |

## 4. Use

The commands below serve daily work. Times are wall minutes on 8 cores, from runs of 2026-12-23 to 2026-12-26: `make loop` alone at tt, `make model` at tt in the whole CI runs of commits a99d33c and 8426d7e (relock and cold start included), `make fits` before relock and cold start joined the model bench, beside three osc benches, `make layout` alone, and `make check` from the clean-clone runs of commits 8426d7e, a5fca55 and ebbd76f, and of commit 69546c6 on 2026-12-26 on a machine about two and a half times slower (144), and of commits 16c5a95 and 884ffb2 later that day (84 and 90).

| Command | What it does | Time |
|---|---|---|
| `make loop` | Settles the loop in high mode at `CORNER` (tt by default) with the oscillator and divider behavioural and fitted to the oscillator level at that corner, runs ten reference cycles with every block as transistors beside it, started in lock, and compares both with the model. `make loop-low` does the same in low mode. | 19 to 21 |
| `make model MODE=high` | Fits the model to the block runs at `CORNER`, prints bandwidth, phase margin, the jitter estimate, relock and cold start, replays a 50 ps phase step and draws doc/model_high_CORNER.png, against the transistors where `make loop` has run. | 30 |
| `make fits` | Runs the model bench at tt, ss and ff and writes tb/fits/CORNER.json and model/trim_table.json (generated files, committed); `scripts/fits.py --table-only` chooses the table again from the committed fits. `rtl/trim_table.py` then writes rtl/trim_table.svh. | 23 |
| `make layout` | Draws the bank and the secondary driver, extracts them (`make drawn`, which every bench target runs first), runs `signoff run` on their two configurations and draws doc/layout_bank.png and doc/layout_sec_driver.png. | 1 |
| `make cocotb` | Installs numpy and cocotb alone into .venv, builds the logic at the fast and slow Liberty delays of its phase-window delay cells and runs the 99 cocotb cases of each build around the plant, which advances the loop model (model/loop.py) from each corner's fit, then the Icarus reset test. | 8 |
| `make flow` | Runs the logic through the kit's stock OpenROAD flow (ORFS, flow/config.mk) to a routed design on two threads, extracts the routed parasitics, times at slow and fast Liberty one at a time with a 5 % derate, and prints route and antenna violations and worst setup and hold slack. | 4 |
| `make relock HOLD=100us` | Standby and wake at `CORNER` from the fit of that corner's last model bench run (which it runs first where there is none): 100 us of standby with the bias alone on, the whole IP attached, for the droop of vtune and the varactor gate lines and the standby current; then the wake on the oscillator and divider levels with the logic acting through d_cosim, up to the detector's first comparison; then the loop model to +-20 ps. | 11 |
| `make datasheet REPORTS=DIR` | Writes doc/datasheet.rst from the report.json files of a whole `signoff run` under DIR (build/signoff by default): design, ports, modes, registers and the results, each figure marked model, schematic or extracted with its run, each verdict the report's own. `DATASHEET_FLAGS` takes `--commit`, `--date`, `--ci` and `--draft`. | under 1 |
| `make check` | Runs the unit tests, `make drawn` and `signoff run` on every configuration in signoff/, as CI does. | 55 to 144 |

`make osc`, `make spur`, `make driver`, `make divider` and `make bias` run one block bench at
`CORNER` (the bias bench also at the -40 and 125 C that its crossing rows name). `make crossings BENCH=NAME` runs one block bench at the four crossings
of doc/crossings.rst (slow and cold, fast and hot at 1.14 V, and each process
corner with the other passives), and `scripts/code_interpolation.py FOLDER`
compares the model's interpolated bank codes with an osc bench run's simulated
ones. The lock transient of `make loop` is drawn to doc/lock_high_CORNER.png.

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 PDK
under `$PDK_ROOT`, Python 3.11 (the Makefile installs numpy, scipy, matplotlib,
pytest and cocotb into .venv), Icarus Verilog 13, Yosys with read_slang, KLayout with the kit's
PCell library, Magic and Netgen (which signoff runs for LVS and extraction), and `signoff`, the sign-off command of the design
flow. `signoff run` judges every row of the specification at the typical, slow
and fast corners and prints its verdict on its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason.

## 5. Repository

The folders below hold the design and its verification.

| Path | Contents |
|---|---|
| circuits/ | one leaf block a file; levels/ holds the oscillator, divider and pll levels |
| layout/ | the bank's and the secondary driver's klayout.db scripts, the finger merge of their extraction, the layout plot |
| benches/ | ngspice decks and the Python command benches (osc, spur, model, loop, logic, relock, cold start, bias) |
| flow/ | the logic's ORFS configuration, SDC, the flow script and the flow bench |
| scripts/ | fits, trim table, results table and datasheet generators |
| regainclock/ | measurement code shared by the benches |
| model/ | loop model, its fit to the blocks, the jitter and supply-jitter estimates, the trim table |
| rtl/ | logic in SystemVerilog on sg13g2_stdcell |
| tb/ | cocotb cases, the plant that drives the logic's pins from the loop model, the Icarus reset test, the fit of each corner |
| signoff/ | regainclock.toml, bank.toml and sec_driver.toml, the locked limits and the pending list |
| doc/ | design review, design failures, plots (tuning, lock, model, phase noise, layout) |
| tests/ | unit tests of the measurement code and the model; tests/cases/ holds their inputs, tests/faults/ the planted faults |
