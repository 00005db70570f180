.. ============================================================================
.. design_review.rst   findings against the plan and their cover
.. ============================================================================

==========================
regainclock design review
==========================

1. Scope
========

The plan of regainclock was reviewed before any circuit was drawn, by working
concrete cases through it: headroom, range, stability and start-up at the worst
corner, the logic's sequences and the CPU time of the longest run. Each finding
below was recomputed by hand or with a small modal and loop model before the
plan was changed. A second reading of the revised plan gave findings R10 to
R12, which were then tried on the first-cut circuits where a circuit exists.

The "Covered by" column names the row, bench or test that shows the case. A
row that is not met yet is listed in signoff/pending with its reason.

2. Findings
===========

The table below gives each finding with its failing case, its severity, the
fix taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - High mode started in the low resonance with a 4 mA core and a 6 mA
       secondary driver. The low mode grew at +4.2 /ns and the high mode did
       not start.
     - high
     - Core tail split into a 3 mA low-mode leg and a high-mode leg, secondary
       driver of about 10 mA, and a loop-gain rule (at least 2 in the
       selected mode, at most 0.5 in the other at ss 125 C). The first-cut
       circuits moved further, see R10.
     - osc bench rows high_mode_rejection and low_mode_rejection (start-up
       kick that excites both modes), own rows on each mode's loop gain
   * - R2
     - At k = 0.5 the modal Q was 9.0 in low mode and 4.7 in high mode with
       bank and varactor Q of 25.
     - high
     - k = 0.35 with L1 2.54 nH, L2 0.80 nH and 0.93 pF per winding, for a
       modal Q of 8.2 and 6.1.
     - circuits/transformer.sp values, own rows high_modal_q and
       low_modal_q of the osc bench; high_modal_q is missed (5.23 at tt) and
       listed in signoff/pending
   * - R3
     - A secondary centre tap on vdd_osc put the 20 mV, 50 MHz supply tone on
       the high-mode varactors, about 3.9 to 6.5 ps of jitter against 4 ps.
     - high
     - Secondary centre tap to vss and a PMOS secondary driver whose tail
       comes from vdd_osc.
     - supply_jitter row at ss, from the model fed by the dynamic pushing
       (met, 1.47 ps in the clean-clone CI run of commit 60dee47)
   * - R4
     - With the third pole, 0.6 pF of varactor load on vtune and the local
       Kvco, the phase margin fell to 39 deg at 1.6 times the nominal gain,
       and the bandwidth was not defined.
     - high
     - Bandwidth is the closed-loop -3 dB bandwidth of the jitter transfer,
       crossover 2.6 MHz, Icp 300 uA, R1 5 kohm, C1 80 pF, C2 3.2 pF,
       R3 2 kohm, C3 0.5 pF, varactors in three staggered slices, trim table
       from the Kvco at the target frequency.
     - rows bandwidth_low_limit, bandwidth_high_limit and phase_margin on the
       model bench, own rows high_kvco_spread and low_kvco_spread on the osc
       bench (see R13)
   * - R5
     - A 64-cycle count resolves 1.56 %, more than the reach of one code, so
       26 to 51 % of starts kept a code whose window missed the target.
     - high
     - Nearest-code decision at 0.4 % resolution or better, a post-close
       check that steps one code, no_band only at code 0 or 7.
     - cocotb cases code_boundary, beyond_reach and no_band at the fitted
       model of tt, ss and ff (row logic_bench)
   * - R6
     - Feedback at 196.9 MHz sampled by the 200 MHz reference shows only the
       beat, and a binary count read across domains can read anything.
     - high
     - Counter clocked by fb with a synchronised reset release, a window
       through two flops, the count frozen before it is read, a timeout for
       missing fb, and the two clocks asynchronous in the SDC.
     - cocotb cases fb_absent and fb_offset with fb as an independent clock
       (row logic_bench), Icarus reset test with fb stopped (row
       logic_reset)
   * - R7
     - Switching from low to high mode while running asks the high mode to
       grow against a saturated low mode.
     - medium
     - The core is held off for at least two reference cycles on every mode
       change and wake, then restarted.
     - cocotb cases mode_change (both ways) and standby_wake check at least
       two reference cycles with the core off (row logic_bench). The
       oscillator side is exercised by the osc bench, whose rejection runs
       start from a kick in both resonances.
   * - R8
     - Counting oscillator cycles a reference window gives 31 or 33 when an
       edge sits near the window edge, a tank started at rest uses up the
       first cycles, and a script that counts only the cycles it finds
       reports no error on a dead oscillator.
     - medium
     - Count oscillator edges between consecutive feedback edges, check one
       feedback edge a reference period apart, warm up 30 ns with the
       detector held, and print failing values when edges are missing.
     - rows count_high, count_low, correction_high and correction_low;
       tests/test_lock_measure.py (dead oscillator, late edge)
   * - R9
     - Equal capacitance steps put the range at -7.75 % / +12.1 % around the
       carrier, and the switch's off capacitance shrinks the bank step to
       about 75 %.
     - medium
     - LSB defined as the net on-minus-off step, off capacitance counted as
       fixed, mid-code capacitance set so that sqrt(fmin fmax) is the target.
     - rows high_band_bottom, high_band_top, low_band_bottom and
       low_band_top at every corner
   * - R10
     - High mode at ss 125 C: a differential pair gives half its
       transconductance at the secondary, so a 10 mA antiphase pair reaches a
       loop gain near 1 at best. The first-cut circuit confirmed it with a
       loop gain of 0.06 at tt for the antiphase pair alone.
     - high
     - The secondary driver now holds a PMOS cross-coupled pair on the
       secondary (320 um on 7 mA) beside the antiphase pair (80 um on 3 mA),
       and the core's high-mode leg was cut to about 0.16 mA. High-mode loop
       gain is 2.32 at tt, 2.07 at ss and 2.52 at ff. The low resonance still
       had a loop gain of 0.54 at tt and 0.64 at ff in high mode against 0.5.
       The core's high-mode leg was then cut to about 75 uA. In the
       clean-clone CI run of commit 60dee47 the high-mode loop gain was 2.66,
       2.17 and 3.19 at tt, ss and ff and the other resonance's 0.08 or less
       (osc bench, schematic).
     - own rows high_mode_gain and high_mode_other_gain, rows
       high_mode_rejection and low_mode_rejection
   * - R11
     - A bank code chosen cold must hold lock when the die warms. At 6.354 GHz
       the nearest-centre choice is code 4, which locks at 0.850 V at -40 C and
       needs 0.896 V at 125 C, 46 mV outside the tuning window. Every row
       starts fresh at one temperature, so none of them shows it.
     - high
     - Budgeted per side in R16. The varactor channels sit on a source
       follower of vtune, the slices' own device, so each slice's step stays
       at a fixed vtune as the threshold moves, and the gate biases and the
       bias block's current reference come from a bandgap reference, not
       from vdd. The low-mode core runs on 2 mA, so its amplitude is set by
       current. The held drift fell from 1.4 to 2.0 % to 0.1 to 0.75 % and
       the least margin is +0.23 % tt, +0.47 % ss and +0.10 % ff (osc bench,
       schematic, signoff sim of commit 6294c18 on 2026-12-23;
       osc-held-code-drift.md).
     - own row held_code_margin on the osc bench at every corner, which
       measures the drift at the corner's process from -40 to 125 C at 1.14
       and 1.26 V.
   * - R12
     - The drawn bank and secondary driver would be judged only as schematics
       in the one configuration of kind models, so a layout slip (a shorted
       bank bit, 60 fF more on the secondary) would pass every range row.
     - medium
     - A second configuration of kind analog holding bank and sec_driver,
       with the range and overlap rows run on their extracted netlists and
       the layout fault entry placed there. It comes with the layout.
     - signoff/bank.toml and signoff/sec_driver.toml exist with layout "";
       their rows are listed as not built yet.

3. Second round
===============

The as-built circuits and the plan for the model, the logic, the held code
and the layout were read again after the first loop landed. Each case below
was worked through with the linear loop model or the first loop's own figures
before the plan was changed. The table gives each finding with its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R13
     - The trim is set from the Kvco at mid-window. At ss the local Kvco at
       a window end was 0.58 of mid (42 % spread), which with trim rounding
       gives a loop gain of 0.53 and a -3 dB bandwidth of 2.27 MHz.
     - high
     - The varactor was redrawn as 64 and 24 um slices at 0.18 um plus a
       50 um slice at 0.35 um, whose lower threshold moves its step toward
       the window top, and later put on a follower of vtune with its gate
       biases from a bandgap (R11), with a 40 um middle slice. The high-mode
       spread is still 17 to 24 % and the low-mode spread 9 to 13 %. The
       model bench takes bandwidth and phase margin over every code and the
       whole window with the trim table, so the loop's design gain (Kvco / N
       times Icp) was set 15 % above the plan's mid-window value, and the
       least bandwidth, at the top of the window, is 2.75 MHz or more at
       every corner with the greatest 6.24 MHz (model bench, clean-clone CI
       run of commit 60dee47).
       The high-mode spread row stays open.
     - rows bandwidth_low_limit, bandwidth_high_limit and phase_margin on the
       model bench; own rows high_kvco_spread and low_kvco_spread
   * - R14
     - A model with 1.5 or 0.6 times the transistors' loop gain still agrees
       within 20 % of a 50 ps step over ten cycles, and a start-frequency
       error of 0.02 % alone adds about 8 ps.
     - high
     - agreement_pct is the worse of the settling-run comparison, in percent
       of the initial step, and the ten-cycle comparison, in percent of the
       correction that the transistors made. The model starts from the fb
       period of the pre-run. Run with the model, the spread of the first
       loop's ten-cycle corrections (15 to 78 %) is explained by start
       periods 0.04 % short or long, not by the loop gain. The transistors
       later corrected 1.6 to 2 times faster than the model at tt; the cause
       was the detector's flops, which timed the divider's slow fb edge
       (143 ps against 50 ps at the reference pin) about 45 ps late, so the
       ten cycles started far from the loop's own lock point. With the
       detector inputs buffered and fb rising in 60 ps, loop_high at tt
       agreed within 19.7 %, but the low-mode ten cycles then lost their
       correction to the oscillator's slow start (varactor gate bias, about
       150 ns). The loop bench now starts the varactor gates above their
       taps by their winding's start-up fall and takes the drift from the
       period that the pre-run settles toward; every corner then agreed
       within 20.00 % or less in high mode and 12.76 % or less in low mode
       (signoff sim of each loop bench, 2026-12-24;
       loop-varactor-gate-start.md).
     - rows model_agreement_high and model_agreement_low
   * - R15
     - A nearest-code decision with 256-cycle counts of both bracketing codes
       takes 3.8 to 5.1 us with a binary search, so cold start takes 4 to
       6.6 us.
     - medium
     - Three short counts of 64 cycles and two to four long counts of 256
       cycles. The counter takes both fb edges, so 256 cycles resolve 0.39 %
       without reading the divider's state. The search takes 3.6 to 5 us,
       over the 3 us of R5, and lock is flagged about 5.7 us after reset in
       the cocotb runs.
     - cocotb cases of row logic_bench; stretch row cold_start is not built
       yet
   * - R16
     - The held-code rule sized the average span and not each half. A code
       chosen at -40 C with the target 1.55 % from its mid toward the short
       half needed 2.25 % of reach after warming and had 2.06 %.
     - medium
     - Each code's reach on each side of its mid-window frequency must
       exceed half the step to that neighbour, plus the search resolution
       (one count of the long count of feedback half periods, 0.195 %), plus
       the held drift, taken from long runs. The margin is met at every
       corner (see R11).
     - own row held_code_margin on the osc bench
   * - R17
     - A target 0.1 to 0.36 % outside the chosen code's reach lets vtune run
       to the window end while 256-cycle counts still differ by under one.
     - medium
     - The lock detector compares the detector pulses against a window of
       one delay cell on the reference and one on fb over consecutive
       cycles, and accumulates the reference-minus-fb count across windows
       without reset. A slow slip clears lock and steps the code.
     - cocotb cases beyond_reach and drift_beyond_reach at 0.1 and 0.3 %
       (row logic_bench)

4. Third round
==============

The landed model, logic and corners were read again with short runs of each
block at the corners and at slow and cold, and the revised plan was read once
more for the interactions that its fixes create. The table gives each finding
with its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R18
     - The jitter estimate took the oscillator's noise at frozen bias points
       and missed baseband noise on the nodes that tune it. The bandgap taps
       alone gave about 0.47 ps through the varactor gates.
     - high
     - The estimate takes a baseband .noise at the lock point weighted by
       each node's measured frequency sensitivity (vch, gate lines, taps,
       tail biases). Each tap is filtered at 10 kHz (0.8 Mohm, 20 pF) and
       the secondary sink mirror's gate likewise. The tuning path is
       0.267 ps against 0.067 ps for the core, so its share is still above
       the core's; most of the rest is the secondary driver's own reference
       diode, which has no gate filter yet.
     - row jitter (model, 0.324 ps at tt in the model bench run of commit
       10ae3d7); doc/phase_noise_tt.png by source
   * - R19
     - At ss, -40 C and 1.14 V the follower's sink was in triode at
       vtune 0.35 V (gain 0.19), and the bandwidth at the window bottom fell
       to about 1.5 to 2 MHz.
     - high
     - The follower is the top slice's 0.35 um device in weak inversion with
       a weak-inversion sink, and the taps are raised 78 mV to match. Its
       gain at 0.35 V is 0.83 of mid-window at slow and cold.
     - own rows of the local Kvco of codes 0, 3 and 7 at both window ends,
       slow-cold at ss and fast-hot at ff; osc-follower-slow-cold.md
   * - R20
     - Behind the follower vtune sees about 80 fF, so the third pole sat
       near 480 MHz, above the reference.
     - medium
     - C2 0.9 pF, R3 2.25 kohm and C3 1.5 pF put the third pole at 37 to
       55 MHz over the corners with the R1-C2 pole at 13 MHz, and keep R1 and
       R3 within 0.1 ps together.
     - rows phase_margin, spur_high and spur_low;
       model-third-pole-above-reference.md
   * - R21
     - The detector's flops timed the divider's slow fb edge about 45 ps
       late, and the model had no zero-charge offset.
     - high
     - Both detector inputs pass the same two inverters, the divider's last
       gate gives fb a 44 ps edge at tt, and the spur bench measures the
       offset with the divider's own output stage and the reference pin at
       0.35, 0.60 and 0.85 V in each mode. The model takes the offset at
       the lock vtune. Agreement was 22.1 % high and 13.5 % low at tt,
       and is met at every corner since the settled start of R14.
     - rows model_agreement_high and model_agreement_low, own row
       pump_static_offset; loop-model-ten-cycle-gain.md
   * - R22
     - Fed a run with no loop action and fb 0.04 % fast, the correction
       read 40 %, and an overshoot through zero read as less correction.
     - high
     - The drift that the pre-run's fb period gives is taken out of each
       edge, the correction is (e0 - e10) / e0, and the signed free-run
       offset is printed. The same input now reads 0 %.
     - rows correction_high and correction_low;
       tests/test_lock_measure.py; loop-correction-drift.md
   * - R23
     - The stock flow's placement removes the lock detector's delay cells,
       and the logic bench assumed 0.7 ns where the Liberty gives 0.29 ns
       fast and 0.71 ns slow.
     - high
     - Both cells carry keep in rtl/phase_window.sv and are dont_touch in
       the flow from synthesis on, with a generated clock on each. The
       flow bench fails when the routed design lacks either. The logic
       bench builds the cell at 0.29 and 0.71 ns and runs every case at
       both.
     - flow bench (rows flow_routing to hold_fast, 0 violations and
       0.11 ns least slack in `signoff sim` on 2026-12-24, extracted);
       with neither the mark nor the generated clocks placement removed
       both cells and the bench failed; row logic_bench;
       flow-delay-cells-clock-tree.md
   * - R24
     - With the oscillator 5 % fast for 0.5 us the accumulated count kept
       the slip, and the loop relocked after 11 to 22 us on a
       neighbouring code.
     - medium
     - The lock detector's sums restart at a loss of lock, and a code is
       stepped only while the phase is out of its window with a non-zero
       drift. The loop relocks on the same code 2.2 to 3.4 us after the
       hit ends, and a slow slip past a code's reach still steps it.
     - cocotb cases hit_relock and drift_beyond_reach (row logic_bench);
       logic-transient-hit-steps-code.md
   * - R25
     - The band search took 3.9 to 6.6 us and the lock wait 10.24 us.
     - medium
     - 64-cycle binary steps, a 144-cycle final pair, a walk only when the
       pair lies on one side of the target, and a 768-cycle lock wait. The
       search takes 1.97 to 2.88 us over the corners' fits. The 144
       cycles, rather than 128, keep the held-code margin positive at ff.
       The bias wait of R30 and R39 added 6.4 us to cold start, now 1.8 us.
     - cocotb cases search_time and every search's 3 us check (row
       logic_bench); stretch row cold_start; logic-search-time.md
   * - R26
     - The reference domain's reset was released asynchronously.
     - medium
     - rst_n is asserted asynchronously and released through a two-flop
       synchroniser on ref_clk, as the fb domain's is. Register writes in
       the first two reference cycles after the release are ignored.
     - Icarus reset test (row logic_reset); tests/test_logic_bench.py;
       the flow's recovery and removal checks;
       logic-register-write-at-reset-release.md
   * - R27
     - R3 4 kohm with C3 1.2 pF took the phase margin to 49.8 deg.
     - high
     - Filter derived with the crossover over every fitted point (R20).
       The suggested C2 2.6 pF, R3 4 kohm, C3 0.6 pF gave 54.7 deg at ss.
     - row phase_margin at every corner
   * - R28
     - A follower allowed 0.6 of its gain takes the bandwidth under 2.5 MHz
       once the varactor's falloff multiplies it.
     - high
     - Rows on the whole vtune-to-frequency gain at both window ends of
       codes 0, 3 and 7 at the crossings, with limits from the linear model
       at each crossing's pump current and the trim in use.
     - the crossing Kvco rows of R19; bandwidth rows
   * - R29
     - The search's resolution rested on the counter's edges.
     - medium
     - The counter captures its window on both fb edges, so one count of
       the 144-cycle final pair is 0.35 %, which the held-code row reads
       from rtl/band_search.sv.
     - cocotb cases search_time, code_boundary and fb_offset (row
       logic_bench); row held_code_margin
   * - R30
     - A slow tap filter would still be settling while the search counts.
     - medium
     - Pass gates short the tap filters until a timer in the reference
       runs out (now 1.81 to 2.90 us), and the sequencer waits 360
       reference cycles (1.8 us) after bias start, because the bias block
       needs 0.97 to 1.45 us to settle (bias bench, 2026-12-25).
     - cocotb case search_after_taps (row logic_bench);
       logic-search-before-bias-settles.md
   * - R31
     - The offset at one bench point can differ from the loop's by
       several ps.
     - medium
     - Offsets at three vtune points, interpolated at the lock vtune.
     - rows model_agreement_high and model_agreement_low

5. Drawn blocks
===============

The switched capacitor bank and the secondary driver were drawn on the kit's
PCells, and their extracted netlists replaced the schematic in every bench that
holds them. Each case below is what the extraction moved, found with the
block's own bench or the osc bench on the extracted blocks, and the table gives
its fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R32
     - Magic gives every gate finger as a device of its own. As 26
       one-finger devices a bank switch reads 30.7 fF off, against 20.7 fF
       as one device of 26 fingers with the same areas, and the driver alone
       would add about 1,000 PSP devices to every oscillator run.
     - high
     - layout/fingers.py merges fingers of one model, length, width, gate,
       body and source/drain pair into a multi-finger device with summed
       areas and perimeters, as the kit's model is fitted for.
     - pex and LVS of both configurations; tests/test_layout_fingers.py;
       layout-extracted-fingers.md
   * - R33
     - Magic's netlist sets pre_layout=0, which drops the model's
       gate-to-contact estimate (about 0.13 fF/um), while Magic's rules find
       about 0.006 fF/um of it. The passive high resonance read 6.917 GHz
       against 6.613 GHz on the schematic.
     - high
     - The merged devices keep pre_layout=1. About 5 % of that capacitance
       is then counted twice.
     - band rows; layout-extracted-fingers.md
   * - R34
     - Each bank switch couples its inner nodes by about 0.2 fF a finger gap
       through the PCell's own strips (23, 11 and 6 fF in bits 2, 1 and 0),
       which sits behind the bit's capacitors when it is off. Code 0 rose
       from 291 to 317 fF and the step fell from 21.6 to 18.5 fF, and with
       the drawn driver's 88 fF on each secondary node the bands fell to
       5.844 to 6.421 and 2.975 to 3.277 GHz at tt, below both top limits.
     - high
     - Bit capacitors 12 % larger in area, the bank's fixed capacitor two
       6.7 um halves facing opposite ways, the core's primary pad 11.3 um,
       chosen from the passive tank's resonances on the extracted blocks.
     - band and overlap rows at every corner on the extracted blocks
       (high 5.949 to 6.708 GHz, low 2.971 to 3.376 GHz over the corners,
       CI run of commit 793c117); row dnl of bank.toml (at most 0.045 LSB);
       layout-band-recentring.md
   * - R35
     - With the re-centred bank, the drawn driver's least high-mode loop
       gain was 2.005 at ss (code 7, vtune 0.35 V), 0.25 % of margin.
     - medium
     - The secondary driver's reference is 1.32 units of 50 uA in place of
       1.2, about 1.2 mW more in high mode.
     - row high_loop_gain of sec_driver.toml (2.611, 2.131 and 3.123 at tt,
       ss and ff, CI run of commit 793c117); rows high_mode_gain and
       power_high (30.65 mW); layout-driver-gain-margin.md
   * - R36
     - The driver's 2 % Kvco change flipped high codes 2 and 3 from trim 2
       to trim 3, and the greatest bandwidth read 7.278 MHz at ff.
     - high
     - Each code's trim is chosen over the fits of every corner, furthest
       inside the bandwidth rows at its worst corner.
     - rows bandwidth_low_limit and bandwidth_high_limit (2.694 to
       6.490 MHz over the corners, CI run of commit 793c117);
       tests/test_model_measure.py; model-trim-rounding-ff.md
   * - R37
     - The larger bit capacitors on the same switches lowered the low-mode
       modal Q from 8.32 to 8.24 at tt against 8.2.
     - low
     - None yet: wider switches would add off capacitance, which the bands
       now pay for.
     - row low_modal_q (8.235 at tt, CI run of commit 793c117)

6. Fourth round
===============

The landed tuning path and the drawn bank and driver were read again with a
clean-clone sign-off run of commit 7c980bc, the follower's DC sweep at the
crossings and a hand check of the filter, and the revised plan was read once
more for the interactions that its fixes create. Most findings belong to later
work on the loop model, the bias, the secondary driver and the pump, and the
table says where each stands.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R38
     - tb/plant.py keeps its own second-order loop (C3 lumped into C2, no
       zero-charge offset, no divider delay), so the logic's cases and cold
       start run on a loop that was never compared with transistors.
     - high
     - The plant now advances model/loop.py's third-order filter, curves,
       divider delay and zero-charge offset between the logic's events, from
       the same fit, which now holds each mode's offsets across the window.
       The model takes the offset at the filter's level (C1) at each event.
     - the plant's unit test (50 ps step, plant against model within 0.1 ps
       over 50 cycles, on a test fit and on the committed tt fit); logic
       bench; row relock; stretch row cold_start
   * - R39
     - The sequencer waits 1280 reference cycles (6.4 us) for the bandgap,
       so cold start is above 9 us before any retry.
     - medium
     - Open. The reference now has a stronger start-up, a 16 uA amplifier
       on 8 pF, a doubled tap string (+134 uA) and a timer on rppd, and
       settles in 0.97 to 1.45 us against 2.3 to 9.9 us, missing 1 us at
       tt, ff and both crossings (and at tt and -40 C, no row). The
       sequencer's bias wait is now 360 reference cycles (1.8 us), 0.35 us
       over the slowest run, and the search's first count then starts
       with the frequency within 0.01 % of its settled value. The tail is the string's slowest mode,
       which the start-up's current overshoot fills by a different amount at
       each corner. Eight further attempts met 1 us at no more than two of
       the five runs (doc/failures/bias-start-up-time.md). The committed
       timer closed the tap filters 5.9 us before the taps settled at ff and
       125 C, and the rppd timer now opens 0.54 us or more after them. The
       clean-clone CI run of commit 8426d7e gave the same figures, and cold
       start 5.05 to 5.58 us in the model bench.
     - bias bench rows bias_settling, bias_settling_slow_cold and
       bias_settling_fast_hot (pending) and bias_timer_margin; stretch row
       cold_start; cocotb case search_after_taps (row logic_bench)
   * - R40
     - The secondary driver's tail line gives 0.242 of the 0.305 ps of
       jitter at tt, because its gate line sits behind no filter of its
       own.
     - medium
     - The tails' gates sit behind their own filter inside the driver
       (about 250 kohm onto 10 pF and the tails' 7 pF, a pole near 40 kHz),
       and the diode and the bias block's sink grew four times to 264 uA.
       The tails' share fell to 0.058 ps and the whole estimate to 0.196 ps
       (model bench at tt, clean-clone CI run of commit a5fca55;
       doc/failures/driver-tail-line-noise.md).
     - row jitter; own row jitter_tuning_path
   * - R41
     - CI took 225.5 CPU-minutes on 8 cores, about 113 minutes on 2.
     - high
     - Each bench gets a CPU budget (R46). The flow and relock added here
       are charged to the rest and to the model bench. Open: the
       clean-clone CI run of commit 8426d7e took 353.2 CPU-minutes and 55.0
       wall minutes, the model bench and its fault's rerun 138.2 of them,
       most in the relock wake runs.
     - ci_cost in signoff/pending; doc/failures/ci-whole-run-cost.md
   * - R42
     - The pump's zero-charge offset reaches 21 ps at ss, because each
       replica switch turns off about 55 ps before its output switch turns
       on and the source nodes float.
     - medium
     - None yet. A steering pair whose gates cross near mid-swing, so that
       one switch of each pair always conducts.
     - own row pump_static_offset (in signoff/pending with three attempts)
   * - R43
     - The high-mode Q is 5.19 against 6.1 and no change aimed at the
       driver's loading was tried. The local Kvco spreads 18.8 to 23.0 %
       against 15 %.
     - medium
     - The driver is redrawn as a compact block of five pair rows with
       shared drain lines (81.5 and 82.1 fF of wiring on dp and dn against
       87.9 fF), and longer pair devices were tried. The Q is taken with the
       driver off and hardly moved (5.121 to 5.138 on the driver bench's
       tank, 5.195 in the osc bench), so high_modal_q stays open with those
       three attempts. More varactor slices are later work.
     - own rows high_modal_q, high_kvco_spread and low_kvco_spread (in
       signoff/pending with their attempts)
   * - R44
     - A tail filter kept biased while the driver is off would kick the
       frequency by 0.6 to 1.4 % at every wake and mode change.
     - high
     - The filter's resistor is bypassed by a new logic output, drv_fast,
       from the driver's enable until the detector starts, and the line rests
       at vdd while the driver is off. The high-mode run-up is 24 cycles
       (the line within 1 mV of its bias 76 ns after enable at tt). The
       first wake runs then read -0.55 % from the varactor gates and the taps,
       not from the driver, and the gates now keep their charge while the core
       is off (doc/failures/osc-wake-start-offset.md). In the clean-clone
       CI run of commit a5fca55 the osc bench read 0.005 to 0.025 % after a
       wake and 0.040 to 0.061 % after a change from low mode; the change
       row stays open at tt and ss.
     - osc bench rows high_wake_start and high_change_start; row relock at
       every corner
   * - R45
     - A row holding the tuning path at or below the core's share fails
       even with no tail noise at all.
     - medium
     - The row is a fixed 0.12 ps at tt. With the tails filtered the tuning
       path and tails give 0.113 ps, the gate lines 0.083 ps of it (model,
       clean-clone CI run of commit a5fca55).
     - own row jitter_tuning_path
   * - R46
     - The named CI levers fall about 45 CPU-minutes short of 150.
     - medium
     - A CPU budget for each bench that sums to 150 CPU-minutes. The
       shorter warm-ups that the driver's fast start allows were not tried
       yet; the wake and mode-change rows added 12.6 to 13.9 CPU-minutes a
       corner to the osc bench in the clean-clone CI run of commit a5fca55,
       which took 493.1 CPU-minutes and 80.3 wall minutes in all.
     - ci_cost in signoff/pending
   * - R47
     - Cold start with one retry can't fit 5 us, because a retry first
       waits the lock time.
     - medium
     - cold_start is timed from enable to the detector's phase error
       within +-20 ps and staying there on a start with no retry, and the
       one-retry case is printed beside it as cold_start_retry_us. With
       the faster bias block and a 360-cycle wait, cold start takes 5.06 to
       5.57 us on the committed fits (benches/cold_start.py, 2026-12-25);
       a long bit-0 count and a shorter settle after each code change did
       not bring it under 5 us (doc/failures/cold-start-time.md).
     - stretch row cold_start (model bench)
   * - R48
     - The plant stepped in whole picoseconds rounded up, which moves a
       50 ps step's edge errors by up to 0.96 ps.
     - low
     - The logic bench and cold start build at 1 fs precision, and the
       plant places its events in femtoseconds rounded to the nearest.
     - the plant's unit test, run on the plant's own stepping
   * - R49
     - The pump's matching loop oscillated at ss, -40 C and 1.14 V and
       delivered its current tens of periods after en.
     - high
     - Gates on vgp, series trim switches, sources running in standby,
       16 pF on vgp.
     - own rows pump_idle_swing, pump_start_periods, lock_error_slow_cold

The relock bench's first runs found two faults that no review had named.
The sequencer released the detector with the divider, whose first fb edge
follows its release by about 1 ns, so the detector read fb 4 ns early
(doc/failures/relock-first-comparison.md); it now releases the detector one
reference edge ahead. The core's start then lifted the primary's common mode
by about 0.4 V and the varactor gates with it, and low mode relocked in
1.53 us at tt and 1.83 us at ss; the gate resistors are now bypassed while the
core is off and for four reference cycles after it starts, by a new logic
output gate_set and a varactor with three more ports (set, setb, vdd) than the
plan's, which gave 1.055, 1.335 and 0.835 us at tt, ss and ff in
`benches/relock.py` runs from each corner's model bench folder with a timer on
en in place of gate_set (doc/failures/relock-gate-kick.md). Row relock covers
both. With gate_set and the plant's model the clean-clone CI run of commit
a99d33c gave 1.17, 1.545 and 0.87 us at tt, ss and ff (low mode), so relock
misses at ss and stands in signoff/pending: the varactor gates still stand
70 to 170 mV above their taps when the detector starts, which their
transmission gates do not hold off, and the low-mode oscillator runs 0.65 %
slow (the same note gives the measurements and a fourth attempt).

The work on the driver's tail line (R40, R44, R45) found the same gates
behind the new wake rows: after a wake the high mode stood 0.55 % off at the
end of its run-up, and the taps' filters kept the charge that the gates
pushed into them. The gates now keep their charge while the core is off
after it has run (a transmission gate at each gate resistor's tap end, opened
by drv_fast with en low), gate_set ties them only through the core's first
start, and the driver's reference diode stays on so that the bias block's
shared sink line takes no step. The clean-clone CI run of commit a5fca55
gave relock 1.01, 1.08 and 0.745 us at tt, ss and ff, met at every corner,
and the wake rows 0.005 to 0.025 % (doc/failures/osc-wake-start-offset.md).
A change from low into high mode still stands 0.053 and 0.061 % off at tt
and ss, because the primary's common mode differs by 0.15 V between the
modes. The same run found a cost of the driver's fix: its four times larger
sink on the bias block's filtered mirror line makes ib_core the last output
to settle at ff (1.48 us) and at ff and 125 C (2.65 us, past the sequencer's
1.8 us bias wait); two remedies were measured at ff and not landed
(doc/failures/bias-start-up-time.md).
