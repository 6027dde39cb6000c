==========================
NUNRC design review record
==========================

1. Scope
========

The architecture plan was reviewed twice before design work. Each review
was given only the product specification and the plan, worked concrete
cases through it at the worst corner, and reported only faults it could
show with a failing case. The first review produced findings R1 to R10,
which were fixed in the plan before any circuit was drawn. The second
review produced cases S1 to S4, which were checked against the first-cut
transistor circuit. The first whole transistor filter was then reviewed
(findings L1 to L6), and so was the plan for the corners and the drawn
core (findings P1 to P5). No review has been held for a change of
architecture, because none has been made (the input common-mode lift of
the plan is not built).

The status column says what the project's own runs show today. A run
named there is a bench of ``signoff/nunrc.toml`` (``signoff sim`` or
``signoff run``) unless it names a test of ``tests/``. The crossing runs
are recorded in ``doc/crossings.rst``.

2. First review
===============

The findings of the first review, their fixes and the runs that cover them
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - ss, 1.62 V, -40 C: a pair sized for tt leaves the tail 0.12 V, so
       Gmc is -35 to -61 uA/V and ``|Gmc| R`` is 1.9 to 3.4 against a
       bound of 1.40.
     - blocker
     - Input stage sized at the slow corner first (1000/0.15 pair with
       its body tied to its source, long 1250/4 tail), RU = 35 kOhm
       chosen from the slow-corner Gmc.
     - criterion bench at slow (``|Gmc| R`` = 0.685, margin 2.24); tail
       conductance table in the op-amp notes; criterion bench at the ss,
       res-high, 125 C crossing (margin 4.30, crossing runs).
   * - R2
     - tt: the unloaded replica output and the bias line give two high
       poles, about 2 degrees of margin.
     - blocker
     - Replica loaded by RU to the divider tap, error amplifier trims only
       part of the folding current, dominant pole on its output.
     - bias_loop bench at every corner (row 45 degrees).
   * - R3
     - A 50 MHz single-pole op-amp gives 1.3 dB of ripple.
     - blocker
     - At least 150 MHz in the reset configuration, second pole at least
       three times higher.
     - opamp_loop and ac benches at every corner and at the crossings
       (ripple at most 0.58 dB, crossing runs); nodal ripple tests in
       ``tests/test_nodal.py`` (the model gives 1.11 dB at 50 MHz, a
       listed miss against the plan's 1.3 dB estimate).
   * - R4
     - The boundary is ``|Gmc| R`` = 1.40, not 1.5, and R is 10 % high at
       slow.
     - major
     - The criterion is computed from measured Gmc and Goc and the
       corner's own resistance.
     - ``tests/test_criterion.py`` (1.40 at Goc = 0, the reference
       paper's ladder figures); criterion bench at every corner.
   * - R5
     - slow: ``|Gmc| R`` = 1.1 and 0.35 uA of balance sigma give 70 to
       97 mV of common-mode sigma.
     - major
     - ``|Gmc| R`` at most 0.7, balance sigma at most 0.3 uA.
     - cm_hold bench, 16 samples at tt and slow.
   * - R6
     - COUNT = 31 leaves no margin, COUNT below 10 releases before the
       bias has settled.
     - major
     - COUNT range 13 to 26 at 10 MHz in the pin table.
     - wake at COUNT 13 and 26 outside CI (not run yet, listed).
   * - R7
     - A PD pulse shorter than a clock period, or PD with CLK stopped, is
       missed.
     - major
     - PD sets INT_SHORT, clears READY and the counter and presets the
       synchroniser asynchronously.
     - sequencer bench (not built yet, listed).
   * - R8
     - A transient outside the bound that starts on the DC solution can
       sit there for milliseconds.
     - major
     - Both criterion transients start from PD release with the DC input
       applied, the outside run lasts 8 growth time constants.
     - criterion bench; run-length tests in ``tests/test_criterion.py``.
   * - R9
     - Eight flip-flops clocked in power-down draw about 2.6 uA.
     - major
     - Clock gated off while PD is high.
     - powerdown bench with the sequencer as kit cells and CLK running.
   * - R10
     - A minimum transmission gate measures 92 kOhm at slow.
     - minor
     - Gates sized for at most RU/5 at the slow corner.
     - switch notes (on-resistance at three corners); wake at slow.

3. Second review
================

The cases of the second review were each run on the first-cut circuit
with the shortest bench that shows them.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - S1
     - slow: 10 uA of IBIAS charging about 87 pF of tail gate takes
       2.8 us, while the replica output, tied to the tap through RU, shows
       its final value from the start.
     - major
     - The VBN line is charged by a 250 uA PMOS mirror from IBIAS, and a
       project row requires the macro's supply current within 5 % of
       final by 1.5 us.
     - wake bench, rows bias_startup and opamp_current_startup.
   * - S2
     - The replica's folding source into RU adds a gain of 56, so the bias
       loop crosses near 150 MHz with 13 degrees.
     - major
     - About 80 % of the folding current is mirrored from IBIAS and the
       error amplifier trims the rest through a degenerated device.
     - bias_loop bench at every corner; wake bench for start-up.
   * - S3
     - With Goc included, no R gives a right-half-plane pole unless
       ``|Gmc|/Goc`` exceeds 1.93, and the 10 us growth target can be out
       of reach.
     - major
     - A project row requires ``|Gmc|`` at least 3 Goc, and the outside
       run lasts 8 computed growth time constants, whatever they are.
     - criterion bench, row gmc_over_goc; ``tests/test_criterion.py``
       for the 1.93 threshold.
   * - S4
     - VDDA ramps with PD low, the flip-flops start in any state, and
       READY can be high while the bias is still starting.
     - major
     - PD must be held high until VDDA is in range and IBIAS flows. The
       rule is stated in the pin table and the sequencer notes.
     - Documentation only; no bench starts with PD low.

4. Review of the first transistor filter
========================================

This review read the netlists, benches and pending list of the first
whole filter and re-ran its benches with changed conditions. The repairs
and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - L1
     - The outside-bound run kept the 0.4 V differential input and ended
       before A3's common mode settled (fast: 1.54 V at 172 us).
     - major
     - Outside run at the source common mode, lengthened until A3 moves
       less than 5 mV over two growth constants; folding sources widened
       to 600/3 for the upper swing at ff, 125 C.
     - criterion bench at every corner, row cm_rail_outside_bound (met,
       0.239 V at fast extracted);
       ``tests/test_criterion_bench.py``; attempts in ``doc/attempts.rst``
       section 4.
   * - L2
     - The edge fell to 0.679 MHz at ff, 1.98 V, 125 C with high passives,
       and the extreme crossings spanned 1.95 against 1.93.
     - major
     - The cause was the op-amp output resistance at ff, 125 C. PMOS
       cascodes at 40/0.2 and a folding-node bypass capacitor make the
       shift nearly equal at both extremes.
     - opamp_figures and ac benches at every corner, ac at the crossings;
       ``tests/test_nodal.py``; ``doc/failure_edge_output_resistance.rst``.
   * - L3
     - The bias loop kept 34.8 degrees at ff, 1.62 V, 125 C.
     - major
     - Error-amplifier half tails mirrored from VBN, so they stay saturated
       at 1.62 V, pair bodies on their sources, a zero in the compensation.
     - project row bias_loop_low_supply (VDDA = 1.62 V at every corner).
   * - L4
     - A second draw of 16 samples at tt gave a sigma of 32.8 mV on A2's
       output common mode.
     - major
     - Bias-block share of the spread cut from 22.6 to 8.5 mV, wider
       folding sources.
     - project rows cm_mismatch_a1 to a3 (32 samples at tt and slow,
       3 sigma within 100 mV). A1 is met; A2 (-105.9 mV at tt) and A3
       (-118.9 mV at slow) are missed and listed in ``signoff/pending``.
   * - L5
     - The op-amp kept 56.7 degrees at slow, and any rise of gm for L2
       would take it below 55.
     - minor
     - The L2 change carries its own bypass capacitors, so the margin is
       held with the longer cascodes.
     - opamp_loop bench at every corner and crossing.
   * - L6
     - RU and the capacitor sizes were typed in four files.
     - minor
     - The values are written once in ``circuits/nunrc_values.spice`` and
       read by the filter top, the loop benches and the criterion code.
     - ``tests/test_criterion.py`` (the drawn values from the netlist).

5. Review of the corner and layout plan
=======================================

This review worked cases through the plan for the corners and the drawn
core by reading, hand estimates and the criterion model, with no circuit
simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - More pair current or RU to raise gain for L2 would raise
       ``|Gmc| R`` at slow (margin 1.61 and 1.33 at 1.4 and 1.7 times the
       gain).
     - blocker
     - No rise of current or RU. The L2 fix is in the output stage.
     - criterion bench at slow (margin 2.18 extracted).
   * - P2
     - Halving the VBP diode current or the VBN feed breaks the bias-loop
       margin or the start-up rows.
     - major
     - The diodes, the feed and the two-half replica keep their currents.
     - bias_loop bench, wake rows bias_startup and opamp_current_startup.
   * - P3
     - The drawn folding nodes add 40 to 70 fF, which takes the 1.7 degrees
       of margin at slow.
     - major
     - The schematic was sized with 65 fF a node before drawing, and the
       drawn nodes extract at 66 and 69 fF.
     - opamp_loop bench on the extracted op-amp at every corner.
   * - P4
     - 50 fingers do not fit an ABBA/BAAB pair, the tail and sink fingers
       differed, and the replica pair's bodies are not on VSSA.
     - minor
     - Pair in 48 fingers, tail, sinks and VBN diode in 25 um fingers,
       replica pair in its own deep n-well.
     - LVS of nunrc_ota and nunrc_bias in ``signoff/nunrc_core.toml``.
   * - P5
     - The criterion bench listed only nunrc_ota and took the bias block
       from its schematic.
     - minor
     - The bench lists both cells and fails when signoff does not hand one
       over.
     - ``tests/test_criterion_bench.py``.
