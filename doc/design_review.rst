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
transistor circuit. No review has been held for a change of architecture
yet, because none has been made (the input common-mode lift of the plan is
not built).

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
