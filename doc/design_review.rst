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
     - circuits/transformer.sp values, own rows high_q and low_q of the osc
       bench
   * - R3
     - A secondary centre tap on vdd_osc put the 20 mV, 50 MHz supply tone on
       the high-mode varactors, about 3.9 to 6.5 ps of jitter against 4 ps.
     - high
     - Secondary centre tap to vss and a PMOS secondary driver whose tail
       comes from vdd_osc.
     - supply_jitter row at ss, from the model fed by the dynamic pushing
       (model not built yet, listed as pending)
   * - R4
     - With the third pole, 0.6 pF of varactor load on vtune and the local
       Kvco, the phase margin fell to 39 deg at 1.6 times the nominal gain,
       and the bandwidth was not defined.
     - high
     - Bandwidth is the closed-loop -3 dB bandwidth of the jitter transfer,
       crossover 2.6 MHz, Icp 300 uA, R1 5 kohm, C1 80 pF, C2 3.2 pF,
       R3 2 kohm, C3 0.5 pF, varactors in three staggered slices, trim table
       from the Kvco at the target frequency.
     - rows bandwidth_low_limit, bandwidth_high_limit and phase_margin (model
       not built yet), own rows on the local Kvco spread of the osc bench
   * - R5
     - A 64-cycle count resolves 1.56 %, more than the reach of one code, so
       26 to 51 % of starts kept a code whose window missed the target.
     - high
     - Nearest-code decision at 0.4 % resolution or better, a post-close
       check that steps one code, no_band only at code 0 or 7.
     - The band search belongs to the logic, which is not built yet; the case
       stands in its description and on the pending list.
   * - R6
     - Feedback at 196.9 MHz sampled by the 200 MHz reference shows only the
       beat, and a binary count read across domains can read anything.
     - high
     - Counter clocked by fb with a synchronised reset release, a window
       through two flops, the count frozen before it is read, a timeout for
       missing fb, and the two clocks asynchronous in the SDC.
     - The counter belongs to the logic, which is not built yet; the case
       stands in its description and on the pending list.
   * - R7
     - Switching from low to high mode while running asks the high mode to
       grow against a saturated low mode.
     - medium
     - The core is held off for at least two reference cycles on every mode
       change and wake, then restarted.
     - The sequence belongs to the logic (not built yet). The oscillator side
       is exercised by the osc bench, whose rejection runs start from a kick
       in both resonances.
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
       has a loop gain of 0.54 at tt and 0.64 at ff in high mode against 0.5,
       which is listed, while its rejection stays above 80 dB.
     - own rows high_mode_gain and high_mode_other_gain, rows
       high_mode_rejection and low_mode_rejection
   * - R11
     - A bank code chosen cold must hold lock when the die warms. At 6.354 GHz
       the nearest-centre choice is code 4, which locks at 0.850 V at -40 C and
       needs 0.896 V at 125 C, 46 mV outside the tuning window. Every row
       starts fresh at one temperature, so none of them shows it.
     - high
     - Not fixed yet. The fix needs a budget for the drift of a held code in
       both directions, temperature-compensated varactor bias or more code
       overlap, and a temperature sweep as a row of its own.
     - Three-point runs of the oscillator level at -40 C and 125 C (osc
       bench code path). Listed as open.
   * - R12
     - The drawn bank and secondary driver would be judged only as schematics
       in the one configuration of kind models, so a layout slip (a shorted
       bank bit, 60 fF more on the secondary) would pass every range row.
     - medium
     - A second configuration of kind analog holding bank and sec_driver,
       with the range and overlap rows run on their extracted netlists and
       the layout fault entry placed there. It comes with the layout.
     - Listed as not built yet.
