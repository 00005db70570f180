.. ============================================================================
.. crossings.rst   block benches outside the three sign-off corners
.. ============================================================================

===========================
regainclock crossing runs
===========================

1. Crossings
============

The three sign-off corners pair slow devices with 125 C and 1.14 V and fast
devices with -40 C and 1.26 V, each with the passives of the same direction.
The specification's ranges (1.14 to 1.26 V, -40 to 125 C) also allow the
other pairings, so the shortest bench of each block was run once, outside
CI, at the four crossings below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 10 10 34

   * - Run
     - Crossing
     - Devices
     - Temperature
     - Supply
     - How it was set
   * - A
     - slow and cold
     - ss, wcs passives
     - -40 C
     - 1.14 V
     - the bench's ss run, whose own rows ask for -40 C
       (``--at temp=-40`` where no row does)
   * - B
     - fast and hot at low supply
     - ff, bcs passives
     - 125 C
     - 1.14 V
     - the bench's ff run, whose own rows ask for 125 C and 1.14 V
       (``--at temp=125 --at vdd=1.14`` where no row does)
   * - C
     - passives against transistors
     - ss, bcs passives
     - 125 C
     - 1.14 V
     - the deck of the bench's ss run, rerun in ngspice with res_bcs and
       cap_bcs, because signoff sim does not set the passives apart from the
       corner
   * - D
     - passives against transistors
     - ff, wcs passives
     - -40 C
     - 1.26 V
     - the deck of the bench's ff run, rerun in ngspice with res_wcs and
       cap_wcs

Runs A and B used ``signoff sim signoff/regainclock.toml BENCH --corner ss``
or ``--corner ff``, and C and D reran the decks that those commands wrote.
The runs of sections 2 and 3 were made on 2026-12-22 from schematic netlists
of the previous revision. Sections 4 and 5 give the runs of this revision.

2. Results
==========

The table below gives each figure with the limit of the row that judges it
at the sign-off corners. The divider's supply current is given for
reference, since its budget is set at tt.

.. list-table::
   :header-rows: 1
   :widths: 10 30 14 11 11 11 11

   * - Bench
     - Figure
     - Limit
     - A
     - B
     - C
     - D
   * - divider
     - high mode ratio at 6.56 GHz (high_ratio)
     - 31.99 to 32.01
     - 32.0018
     - 32.0003
     - 32.0003
     - 32.0018
   * - divider
     - low mode ratio at 3.28 GHz (low_ratio)
     - 15.99 to 16.01
     - 16.0021
     - 16.0003
     - 16.0004
     - 16.0012
   * - divider
     - prescaler in low mode at 3.0 GHz (slow_ratio)
     - 1.99 to 2.01
     - 2.0005
     - 2.0005
     - 2.0006
     - 2.0004
   * - divider
     - prescaler in high mode at 7.0 GHz (fast_ratio)
     - 1.99 to 2.01
     - 2.0000
     - 2.0000
     - 2.0000
     - 2.0001
   * - divider
     - converter and first TSPC stage at 7.0 GHz (fast_tspc_ratio)
     - 3.99 to 4.01
     - 4.0001
     - 4.0000
     - 4.0000
     - 4.0002
   * - divider
     - low mode current, mA (low_ma)
     - 1.8 at tt
     - 1.33
     - 1.69
     - 1.41
     - 1.78
   * - driver
     - high mode swing, mV (high_mvpp)
     - 400 or more
     - 534.0
     - 415.9
     - 437.8
     - 569.4
   * - driver
     - low mode swing, mV (low_mvpp)
     - 400 or more
     - 587.2
     - 496.1
     - 530.6
     - 646.6
   * - pump
     - up against down, worst over every trim and 0.35 to 0.85 V, %
       (mismatch_pct)
     - 3 or less
     - 0.72
     - 1.70
     - 1.16
     - 1.09
   * - spur
     - detector reset pulse in lock, ps (pfd_reset_max_ps)
     - 100 to 200 at tt
     - 242.7
     - 171.5
     - not run
     - not run
   * - spur
     - detector and pump static offset, ps (offset_abs_ps)
     - 10 or less
     - 0.70
     - 3.50
     - not run
     - not run
   * - spur
     - pump mismatch at the trims in use, % (cp_mismatch_pct)
     - 3 or less
     - 0.79
     - 1.64
     - not run
     - not run
   * - spur
     - reference spur in high mode, dBc (high_dbc)
     - -42 or less
     - -77.9
     - -78.0
     - not run
     - not run
   * - chain
     - high mode swing fed by the tank buffer, mV (chain_high_mvpp)
     - 400 or more
     - not run
     - 422.4
     - not run
     - not run

Every figure above meets its limit where a row judges it. The detector's
reset pulse is bound at tt only, and at ss it is 254 ps. The spur bench is
the detector's shortest bench, and it ran with ``--samples 0`` and
``--at temp=-40`` at ss, and ``--at temp=125 --at vdd=1.14`` at ff. Runs C
and D of the spur and chain benches and the oscillator bench at every
crossing were not run.

3. Cases kept as rows
=====================

Three blocks missed at run B before they were mended, and each case is now a
row of signoff/regainclock.toml on its shortest bench, judged at ff with
125 C and 1.14 V. The figures of the first-cut driver and pump come from
scratch runs of their testbench decks at that crossing, and the divider's
from the ff run of an intermediate design, all schematic and made on
2026-12-22.

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - Block
     - Miss at run B before the fix
     - Fix
     - Row
   * - cml_driver
     - 379 mV in high mode from a fixed 50 uA bias (383 mV from the bias
       block)
     - tails of 8 and 12 mA, faster pre-driver
     - driver_swing_fast_hot
   * - cp
     - 3.49 % at trim 0, leakage of the disabled trim groups
     - switches of a disabled group held open
     - pump_mismatch_fast_hot
   * - cml_div2
     - with half the current in low mode and the first-cut loads, the 3.0 GHz
       prescaler ratio was 0.98
     - loads doubled in low mode
     - divide_low_fast_hot, prescaler_slow_fast_hot

The low-mode ratio at run A is kept as the row divide_low_slow_cold for the
same reason. The design notes in doc/failures/ give each case's cause and its
attempts.

4. Oscillator gain at the crossings
===================================

The oscillator bench was later run at A and B as well. At A the varactor
follower's sink went into triode at the bottom of the window, and the local
Kvco of high-mode code 3 between 0.35 and 0.40 V fell to about half of its
mid-window value (doc/failures/osc-follower-slow-cold.md). The osc bench now
runs codes 0, 3 and 7 at both window ends at A in its ss run and at B in its
ff run, four quick points a code and mode, and the rows slow_cold_* and
fast_hot_* judge the local Kvco there. Each row's limits are the Kvco range
that the loop model holds within 2.5 to 7 MHz of bandwidth and 50 deg of
phase margin at that crossing's pump current and the code's trim.

The figures below, in MHz/V, come from the osc bench's ss and ff runs
(schematic, signoff sim) with the mended follower. The bottom slope is taken
between 0.35 and 0.40 V, the top slope between 0.80 and 0.85 V.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 14 14 12

   * - Mode
     - Code
     - A, bottom
     - A, top
     - B, bottom
     - B, top
     - Limits A / B
   * - high
     - 0
     - 442.9
     - 311.7
     - 435.6
     - 342.7
     - 296-821 / 261-691
   * - high
     - 3
     - 395.4
     - 288.8
     - 403.0
     - 325.9
     - 247-684 / 217-576
   * - high
     - 7
     - 353.6
     - 265.8
     - 364.6
     - 303.9
     - 247-684 / 217-576
   * - low
     - 0
     - 250.8
     - 211.6
     - 227.0
     - 217.9
     - 148-410 / 131-345
   * - low
     - 3
     - 225.7
     - 190.9
     - 207.5
     - 201.4
     - 124-342 / 109-288
   * - low
     - 7
     - 198.8
     - 168.4
     - 187.3
     - 180.8
     - 124-342 / 109-288

5. Runs of this revision
========================

The blocks changed in this revision (tune follower, reference taps and
filters, bias, detector, divider output gate, loop filter) were run again at
the crossings. Runs A and B of the divider come from its own bench through
``signoff sim`` (the crossing rows of the divider ride on its ss and ff runs),
those of the driver and pump from ``make crossings BENCH=driver`` and
``BENCH=pump`` (scripts/crossings.py), which also makes runs C and D. All are
schematic runs of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 10 34 14 10 10 10 10

   * - Bench
     - Figure
     - Limit
     - A
     - B
     - C
     - D
   * - divider
     - high mode ratio at 6.56 GHz
     - 31.99 to 32.01
     - 32.0018
     - 32.0003
     - not run
     - not run
   * - divider
     - low mode ratio at 3.28 GHz
     - 15.99 to 16.01
     - 16.0021
     - 16.0003
     - not run
     - not run
   * - divider
     - fb rise time, high mode, ps
     - none
     - 51.6
     - 45.7
     - not run
     - not run
   * - driver
     - high mode swing, mV
     - 400 or more
     - 554.9
     - 418.6
     - 451.3
     - 559.5
   * - driver
     - low mode swing, mV
     - 400 or more
     - 611.1
     - 499.4
     - 548.0
     - 632.3
   * - pump
     - up against down, worst over every trim, %
     - 3 or less
     - 0.72
     - 1.70
     - 1.16
     - 1.09
   * - spur
     - detector reset pulse in lock, ps (pfd_reset_max_ps)
     - 200 or less
     - 184.9
     - not run
     - not run
     - not run

The pump runs were made before the bias block's sink mirror gained its gate
filter, and the driver's circuits did not change in this revision. The spur
bench's run at A (``signoff sim signoff/regainclock.toml spur --corner ss --at
temp=-40 --samples 0``, commit 5d69bbc) came once its decks ran on sources at the
bias block's operating point (doc/failures/spur-cold-operating-point.md); at a
row's own temperature the bench measures the detector's overlap alone, which is
what detector_reset_long_slow_cold judges. Runs C and D of the oscillator,
divider, spur and chain benches were not made.
