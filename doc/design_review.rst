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
core (findings P1 to P5). The design that met the whole specification was
reviewed again (findings B1 to B4, M1, M2 and M6), and the one change of
architecture so far, a common-mode path for A3, was reviewed before it was
built (findings H1 to H4). The input common-mode lift of the plan is not
built.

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

6. Review of the specification-complete design
==============================================

This review read the landed design benches first and reran the CI mismatch
draw from a power-down release. It also worked the plan for common mode
under mismatch and for the corner cube through single-device runs and a
numpy filter model.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - B1
     - cm_hold started on ngspice's DC solution. For slow sample 12 the
       transient's initial solution put A3 at 0.712 V against 0.849 V from
       ``op`` and from a power-down release.
     - blocker
     - cm_hold starts in power-down, releases PD and INT_SHORT and runs
       until every output common mode has moved less than 0.1 mV over
       2 us. Benches that start from ``op`` print each output common mode
       and the replica's ROUT against TAP.
     - cm_hold rows at tt and slow; ``tests/test_post.py`` (settle test,
       missing and garbled prints); ``doc/failure_dc_solution.rst``.
   * - B2
     - The edge keeps about 1 % at two cube corners that CI never ran.
     - major
     - ``signoff/nunrc_crossings.toml`` runs ac, the three op-amp loops
       (A3 in both ADC states) and the bias loop at the 16 corners of the
       cube in CI.
     - cube rows in every CI run.
   * - B3
     - An edge taken from the passband peak would be 1.2 to 1.6 % lower.
     - minor
     - The edge stays 0.5 dB below the 10 kHz gain, the datasheet says so,
       and the ac bench prints edge_peak_mhz beside it.
     - ac bench; ``tests/test_response.py``.
   * - B4
     - A2's loop had no bench, and A3's was run only with the ADC's
       sampling switch closed.
     - major
     - ``benches/opamp_loop_a2.sp`` and the adc parameter of
       ``benches/opamp_loop_a3.sp``, with 55 degree rows.
     - opamp_a2_phase_margin and opamp_a3_phase_margin_hold at every
       corner and in the cube.
   * - M1
     - At slow, 0.1 V less input common mode raises ``|Gmc| R`` from 0.43
       to 2.2, and the slowest samples decayed with about 2.9 us.
     - blocker
     - Each sample's margin is estimated from its common-mode decay, and
       A3's common-mode path (section 7) raises the nominal margin at slow
       from 2.18 to 5.16.
     - cm_stability_margin_mismatch at tt and slow.
   * - M2
     - A loop gain of 1.05 moves 0.07 mV in 2 us and passes a settle test
       of 1 mV over 2 us.
     - major
     - The settle test only ends the run; the margin row judges stability.
     - cm_stability_margin_mismatch; ``tests/test_decay.py``.
   * - M3
     - Equal added capacitors put the 0.5 MHz edge below its window at ff,
       1.98 V, 125 C, passives high (0.336 to 0.340 MHz against 0.35 MHz).
     - major
     - The added capacitors are sized on the transistor filter over the
       cube and checked against the model fed with each corner's op-amp
       figures. The plan's 0.9 did not hold, and the final sizes also lift
       the pair's Q by 2 % to keep 30 dB at 2 MHz
       (``doc/failure_added_capacitor_ratio.rst``).
     - passband_edge_bw1 and stopband_2mhz_bw1 at every corner,
       cube_passband_edge_bw1 and cube_stopband_2mhz_bw1 at the 16 cube
       corners, model_edge_agreement_bw1.
   * - M4
     - A plain series gate of 173 um NMOS and PMOS measures 13.5 kOhm at
       slow with the virtual ground at 0.91 V, which moves CB's zero to
       8.7 MHz.
     - major
     - The series NMOS sits in its own p-well over deep n-well with its
       body switched to the virtual ground while BW is high and to VSSA
       while it is low, and it is sized at VDDA/2 + 0.1 V
       (``doc/notes_nunrc_bw_switch.rst``).
     - bw_switch_on_resistance on the drawn cell at tt, slow and fast
       (``signoff/nunrc_switch.toml``), with DRC and LVS of the cell.
   * - M5
     - Mode rows with 10 us and 100 kHz would ease the binding wake-up and
       THD rows.
     - major
     - Every row of the specification is judged with BW high under its own
       limit, and only the edge window is halved. The wake-up rows of the
       mode stay open with three recorded attempts
       (``doc/attempts.rst`` section 11).
     - the rows ending in _bw1 and bw_change_recovery at every corner,
       wakeup_time_bw1 and wakeup_time_count_26_bw1 in
       ``signoff/pending``.
   * - M6
     - cm_hold releases INT_SHORT from a bench source, not the sequencer.
     - minor
     - None needed. The source drives INT_SHORT through the same edge cells
       as the wake bench, 1.9 us after PD, and the wake bench co-simulates
       the sequencer at every corner.
     - wake rows at every corner.

7. Review of the common-mode path for A3
========================================

A3 had no local common-mode path, so the loop through A2 and A3, with two
negative Gmc, was a positive common-mode loop that amplified A3's current
imbalance and set the slowest common-mode mode. The change places four
res_high_po resistors RC of 8 RU, one from each A3 output to each of its
two inputs. Their currents cancel at each virtual ground in differential
mode and hold A3's output common mode through its own Gmc. One fresh review
was given only the specification and the changed plan. It worked the
change with its own numpy nodal models and two single-device runs, with no
filter simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - H1
     - With RC = 8 RU the criterion sets no bound once ``|Gmc|/Goc`` falls
       below 2.92, so at fast with Goc above 2.26 uA/V no R drives the
       common mode to a rail, and at 2 uA/V the outside run lasts about
       20 ms.
     - blocker
     - Goc was measured before the change: 0.35 to 0.40 uA/V, so
       ``|Gmc|/Goc`` is 16.6 to 48.9 against 2.92. The criterion code has
       the path's threshold, the bench takes the R of fastest growth where
       no R reaches 10 us, and a missing bound fails the bench.
     - criterion bench at every corner (margin 18.6 and outside run of
       251 us at fast); gmc_over_goc row; ``tests/test_criterion.py``.
   * - H2
     - At tt the replica's share, which the path does not reduce, keeps A2
       and A3 near 27 to 29 mV of sigma.
     - major
     - A four-half replica was tried and not kept (attempt log, section
       10). The tt rows are met at 96.0 and 95.0 mV.
     - cm_mismatch_a2 and cm_mismatch_a3 at tt.
   * - H3
     - The path loads A3 and moves the edge by about -1.3 %, so the ff,
       125 C, high-passive corner would fall to 0.698 MHz.
     - minor
     - C1, CA and CB were made 1 % smaller, which centres the edge over
       the cube (0.703 to 1.346 MHz in CI).
     - cube_passband_edge at the 16 corners.
   * - H4
     - With the path the slowest mode is no longer a single loop, so the
       margin estimated from a decay time reads up to 19 % low.
     - minor
     - Not fixed. The estimate errs low, so a sample it passes is stable,
       and the worst sample still has 2.39 at slow in CI.
     - cm_stability_margin_mismatch.

8. Review of the whole macro drawn
==================================

The plan's section 16 draws the macro whole: the three op-amps, the bias
block, the twelve switch cells, every filter resistor and capacitor and
the wiring between them, signed off as one hard block with a LEF abstract.
One fresh reviewer was given the specification, the whole plan with that
section, the kit notes and the landed project, and worked cases by
reading, with numpy estimates, the kit's Magic capacitance values, the
kit's OpenROAD grid script and one trial extraction of an edited
schematic. Each finding was checked against the files before the plan was
changed. The table gives each finding, its fix and the test or run that
covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Under a layout fault signoff probes only nets labelled in the top
       cell, and once the macro is drawn a fault that edits only a
       schematic breaks LVS, so both kinds of fault would be caught by an
       error instead of a figure.
     - major
     - The top labels x1p to x3n, y1p to y2n and the bias block's TAP,
       ROUT, EAOUT and TRIMG. The RQ fault edits rq_l in
       circuits/nunrc_values.spice, which the layout script reads too,
       with ``build = "make layout"``, and the tail fault edits both views.
     - the fault runs of CI, whose figures the README's fault table
       gives; ``tests/test_probes.py`` checks every probe of the benches
       against the extracted macro.
   * - W2
     - The criterion and model benches included the schematic top and
       read its wire estimates, which go once the top is extracted, and
       the outside-bound run scales resistors that a flat extraction does
       not have.
     - major
     - Both benches list nunrc_filter and take it from the netlist
       signoff gives. The model reads the macro's own wiring from it. The
       outside-bound run keeps the schematic top with the extracted leaf
       cells and the extracted macro's wiring on its 18 nets.
     - criterion and model rows at every corner;
       ``tests/test_extracted.py``.
   * - W3
     - Supply pins on metal 5 under a full metal-5 obstruction give the
       chip's grid nothing to join, and without a shield one chip strap
       over a C1 plate adds 16.5 fF to one side.
     - major
     - VDDA and VSSA are vertical metal-4 stripes below the MIM row,
       metal 5 is only a VSSA shield over the MIM row and the capacitor
       channel, and the LEF's metal-5 obstruction is cut to it.
     - ``tests/test_lef_grid.py`` (the platform's pdn.tcl at eight
       offsets); the lef check of ``signoff/nunrc_filter.toml``.
   * - W4
     - The drawn switches and the extracted top make every filter netlist
       larger, and with the 0.5 MHz rows CI would reach about 40 minutes.
     - major
     - A per-bench CPU table from each CI run, and shorter benches with
       the rows and samples kept.
     - ``doc/notes_ci.rst``; the CI time of the README.
   * - W5
     - The bias block under the stage rows leaves a third of the macro
       empty.
     - minor
     - The bias block stands unrotated as a fourth column.
     - the drawn macro, 736 x 640 um (0.471 mm2) in
       ``signoff/nunrc_filter.toml``.

9. Later findings
=================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The noise bench added a parallel and negative resistor pair to each
       filter resistor, whose kit model already makes thermal noise, so
       that noise counted twice.
     - minor
     - Pairs removed.
     - noise bench at tt, slow and fast, both modes.
