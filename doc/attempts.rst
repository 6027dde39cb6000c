===================================
Attempts on missed rows and budgets
===================================

1. Output common mode under mismatch
====================================

The row is cm_hold_mismatch, 16 fixed-seed samples at tt and at slow, with
every op-amp output within 100 mV of VDDA/2. The starting figures were
181.5 mV worst at tt (3 of 16 samples outside).

#. The sinks took the tail geometry (312/4), the folding sources became
   160/2 with the VBP diode at half a folding source, the trim was widened
   (20/1, 10 kOhm), XCCOMP grew to 5 pF, XMDIVP to 16/0.15 and the
   error-amplifier loads to 48/2. cm_hold gave 160.5 mV at tt (1 of 16
   outside) and 133.7 mV at slow (3 of 16 outside).
#. The folding sources became 240/3 with the VBP diode as one folding
   source, the replica was doubled to two op-amp halves on one RU, and the
   input pair bodies were tied to the tail. cm_hold gave 36.1 mV at tt and
   58.2 mV at slow, so the row was met.
#. The bias loop was retuned for start-up (VBP diode as two folding
   sources, trim 80/1 with 3.0 kOhm, XREDEG 80 kOhm, XCCOMP 3.2 pF).
   cm_hold gave 47.3 mV at tt and 58.8 mV at slow, which is the present
   design.

2. Slow-corner Gmc
==================

The design window is 0.1 to 0.7 for \|Gmc\| R, with \|Gmc\| at most
20 uA/V. The starting figure was Gmc = -20.7 uA/V and \|Gmc\| R = 0.80 at
slow.

#. The input pair bodies were tied to TAIL in the op-amp and in the
   replica. The criterion bench at slow gave Gmc = -17.98 uA/V,
   \|Gmc\| R = 0.685 and a margin of 2.24, with the pair VGS at 0.605 V and
   the tail at 0.205 V (37.5 uA/V). The input common-mode lift is not
   needed.

3. Bias-loop residual
=====================

The starting figures were a replica offset of -7.6 mV at tt (bias_loop)
and a standing output current of -0.36 uA at tt and -0.50 uA at slow.

#. The trim gain was raised about three times with a larger XCCOMP. The
   scratch bias_loop run gave -3.8 mV at tt and -5.4 mV at slow.
#. The error-amplifier loads were widened to 48/2, which lifts EAMIR
   towards the trim gate. The scratch run gave -2.5 mV at tt and -4.4 mV
   at slow.
#. With the present design bias_loop gives -3.6 mV (tt), -4.9 mV (slow)
   and -0.1 mV (fast), and the standing current is -0.10 uA (tt),
   -0.19 uA (slow) and +0.01 uA (fast). The criterion bench gives a hold
   error of 8.9 mV at tt and 10.2 mV at slow for the inside-bound transient.

4. Common-mode runaway outside the bound
========================================

The row is cm_rail_outside_bound, 0.25 V from a rail after eight growth
time constants. The starting figure was 0.345 V at tt.

#. The present design (the changes of section 1 and 2) gave 0.348 V at tt,
   0.309 V at slow and 0.413 V at fast in the criterion bench.
#. The output branch was halved (sinks 156/4, folding sources 200/3). The
   criterion bench gave 0.303 V at tt, but the scratch opamp_loop run fell
   to 165 MHz at tt and 138 MHz at fast, so the change was not kept.
#. VBNC was raised by narrowing XMBNC to 1/2. The criterion bench gave
   0.350 V at tt, so the change was not kept.

These three runs kept the 0.4 V differential input on A3 in the outside
run, which held its common mode away from either rail. That bench was
wrong (``doc/failure_outside_run_input.rst``). The source now sits at its
common mode and the run lasts until A3's common mode has settled, and the
attempts below were made with that bench at fast, where the row was still
missed. Runs 2 to 5 are scratch runs on the schematic without wire loads.

#. PMOS cascodes at 40/0.2 and a 0.85/0.3 VBPC diode that tracks them
   (made for the passband edge, section 6) gave 0.363 V at fast, 0.162 V at
   tt and 0.130 V at slow. Kept.
#. Folding sources, their replicas and the VBP diode 1.5 times wider
   (360/3, XMBP 720/3) gave 0.304 V. Not kept.
#. Twice as wide (480/3, XMBP 960/3) gave 0.266 V, with the bias loop at
   51.2 degrees at fast. Not kept.
#. The same saturation voltage at a shorter length (400/2 and 480/2) gave
   0.254 V and 0.233 V, but a shorter folding source at a higher W/L
   raises the current mismatch. Not kept.
#. 2.5 times as wide at the same length (600/3, XMBP 1200/3) gave 0.239 V,
   with the bias loop at 52.8 degrees at fast and the op-amp at 59.3
   degrees at slow. Kept, and the layout was redrawn for it.

5. Fast-corner DC gain
======================

The budget is 32 dB of op-amp gain with the filter load. In the reset
configuration the feedback factor is close to one, so the opamp_loop dc
gain is used. The starting figure was 29.1 dB at fast.

#. The longer folding sources of section 1 gave 29.5 dB at fast in the
   opamp_loop bench.
#. PMOS cascodes of 80/0.3 gave 31.8 dB at fast in a scratch opamp_loop
   run, but the phase margin fell to 48.7 degrees at slow.
#. PMOS cascodes of 40/0.2 gave 31.4 dB at fast and 53.5 degrees at slow
   in the same scratch run.

The budget is still missed at fast, because the load of about 14 kOhm per
side bounds the gain near gm times the load.

6. Passband edge spread over process
====================================

The op-amps lowered the edge by 5.9 to 7.3 % at ff and 3.7 to 4.9 % at ss,
and the extreme crossings spanned 1.95 against the window's 1.93. The
difference between the shifts at slow_low_passives and fast_high_passives
was the figure tried, with the op-amp phase margin at slow beside it. The
cause was the output resistance (``doc/failure_edge_output_resistance.rst``).
The runs were scratch runs of the ac and opamp_loop benches.

#. PMOS cascodes alone at 40/0.18, 40/0.2 and 40/0.25 gave differences of
   1.05, 0.21 and 0.04 % at 53.6, 52.5 and 50.3 degrees. Longer cascodes up
   to 120/0.5 cost more margin (down to 40.2 degrees). Not kept alone.
#. Output-branch current of 80 or 120 uA with several cascodes gave 49.4
   to 55.8 degrees and no gain in the difference. Not kept.
#. A differential output capacitor of 7 to 13 um MIM gave 52.6 to
   57.2 degrees, but the unity-gain frequency at fast fell to 136 MHz and
   the ripple rose to 0.68 dB. Not kept.
#. A bypass capacitor from each folding node to its output, 7 to 20 um MIM,
   gave 55.7 to 79.5 degrees with the 0.25 um cascode. Kept as 9 um with
   the 0.2 um cascode: a difference of 0.20 % on the ac bench and at least
   59.9 degrees at every corner and crossing.

7. Bias loop at low supply
==========================

The case was ff, 1.62 V, 125 C, where the bias loop kept 34.8 degrees. The
figures are bias_loop.pm_deg there and the slow-corner bias start-up
(wake.bias_start_us, row 1.5 us).

#. Error-amplifier pair bodies to their sources: 40.3 degrees. Not kept.
#. Pair at 40/1: 44.5 degrees. Not kept.
#. Both together: 49.5 degrees. Not kept.
#. Pair at 80/1: 47.6 degrees. Not kept.
#. 40/1 with bodies to sources and 100 kOhm degeneration: at least
   55.5 degrees and 1.17 us, but the A2 common-mode sigma at tt rose from
   32.9 to 37.4 mV. Replaced.
#. 80 kOhm with a 4 pF capacitor: 57.4 degrees, 1.38 us. Not kept.
#. Half tails mirrored from VBN at 100/4, so they stay saturated at
   1.62 V: 61.4 degrees, 1.40 us. Not kept alone.
#. The same with 50 kOhm and 6.4 pF: 1.75 us. Not kept.
#. Half tails from NREF at 32/8: the loop kept 18 degrees at tt. Not kept.
#. One shared 10 uA tail: 3.15 us. Not kept.
#. Half tails from VBN at 168/8: 7 dB of gain margin at slow. Not kept.
#. The final design with the pair bodies on VSSA: 1.32 us against
   0.98 us. Not kept.
#. 500 Ohm degeneration on the folding sources: the replica lost
   regulation at slow (-90 mV). Not kept.
#. Half tails from VBN at 100/4, pair 40/1 with bodies to sources, 40 kOhm
   degeneration, 72/3 loads and a 3.9 pF capacitor behind a 4.3 kOhm zero
   resistor: 69.0 degrees at ff, 1.62 V and 0.98 us. Kept.

8. Output common mode under mismatch
====================================

The rows are cm_mismatch_a1 to a3, the mean less and plus three sigma of
each op-amp's output common mode over 32 fixed-seed samples at tt and
slow, within 100 mV. A scratch run that shifted one device's threshold by
its kit sigma at a time gave each contribution to A2's common mode at tt.

#. The bias loop changes of section 7 cut the bias block's own share from
   22.6 to 8.5 mV and the A2 sigma at tt from 36.3 to 28.8 mV (200 seeds).
   The 32-sample row gave -107.2 mV at tt. Kept.
#. Folding sources and their replicas at 296/3.7, XMBP 592/3.7 (scratch):
   -95.9 mV at tt, but the op-amp fell to 54.5 degrees at slow. Not kept.
#. The 600/3 folding sources of section 4: -98.0 mV at tt and -88.8 mV at
   slow on the schematic without wire loads. Kept. With the drawn op-amp
   and bias block extracted, the whole run of ``signoff/nunrc.toml`` gave
   -105.9 mV for A2 at tt (sigma 33.6 mV) and -118.9 mV for A3 at slow
   (sigma 34.1 mV), so both rows are still missed.
#. A second replica op-amp (four halves) on RU/2, so that the replica's
   own mismatch counts half as much (scratch, schematic): -150.5 mV for A3
   at slow and 123.4 mV for the worst of 32 samples. Not kept.

The replica's folding sources and tail set the balance of every op-amp at
once, and they contribute about 21 mV of the 28 to 34 mV sigma. A 32-sample
draw also moves the three-sigma figure by about 10 mV between netlists
that differ only in device order.

An estimate from these figures shows how far the rows are. Without the
replica's 21 mV, A3 at slow keeps about 27 mV of sigma from its own devices
and its mean of -16.6 mV, which gives about -97 mV. The replica's share
must therefore fall by three times or more, to 7 mV, before A3 meets the
row. Scaling the replica's width and current by nine would do it, but adds
2 to 3 mA to a supply of 2.17 mA against the 3.5 mA limit. Scaling its
width and length at the same current would do it too, but the replica's
folding sources and tail would then no longer match the op-amps' devices
in length, so the bias loop would set every op-amp's current with a
process- and temperature-dependent error. Larger op-amp devices cost phase
margin, as attempt 2 shows. The rows therefore stand pending with their
figures.

9. Sequencer power-up on the RTL
================================

The case holds PD high from time zero with every flip-flop unknown, and
READY must stay low until a full count after PD first falls. It is the
power-up bench (benches/nunrc_wake_power_up_tb.sv), 9 checks over COUNT 1,
16 and 0.

#. RTL in Icarus, PD high from time zero: 9 of 9 checks fail. The RTL's
   flip-flops act on the rising edge of PD, which never comes, so INT_SHORT
   and READY stay unknown.
#. Synthesised sky130_fd_sc_hd cells with the kit's Verilog models, the
   same case: 9 of 9 pass, because the cells' set and reset follow the PD
   level. This result counts in sequencer.failures.
#. RTL with PD unknown until 1 ns and high after it, as PD rises with VDDA:
   9 of 9 pass (a scratch copy of the bench, iverilog 13, run once).

An edge-triggered flip-flop in synthesisable RTL cannot respond to a level
that is already present at time zero. A simulation-only block that presets
the flip-flops would make the RTL pass by stating what the bench checks,
so none was added. The strict case stays a listed miss on the RTL.

10. Output common mode from power-up
====================================

The rows are cm_mismatch_a1 to a3 (mean less and plus three sigma of each
op-amp's output common mode over 32 fixed-seed samples at tt and slow,
within 100 mV), the locked cm_hold_mismatch (worst of 16 samples within
100 mV) and cm_stability_margin_mismatch (each sample's margin at least
1.5). From this section on, cm_hold starts in power-down and runs until
settled (``doc/failure_dc_solution.rst``), with the op-amps and the bias
block extracted. The starting figures, from that bench on the design of
section 8, were -132.7 mV for A3 at slow (sigma 39.0 mV) and, over a first
8-sample run at slow, a sample whose common mode decayed with 17.6 us, a
margin estimate of about 1.07. The sensitivity table of
``doc/notes_nunrc_ota.rst`` showed that A3's own devices set most of its
spread at slow, through the positive common-mode loop of A2 and A3, while
the replica's folding sources set most of the spread at tt.

#. A3's common-mode path, four RC of 8 RU from A3's outputs to both its
   inputs, after its review (``doc/design_review.rst``, section 7), with
   C1, CA and CB 1 % smaller to centre the edge. ``signoff sim`` of
   cm_hold, 32 samples, commit 9ffd25d with the old capacitors: A1, A2
   and A3 at -57.5, -68.9 and -73.5 mV at slow (sigma 18.0, 21.5 and
   23.1 mV) and at 70.9, 96.0 and 95.0 mV at tt (sigma 22.9, 31.4 and
   31.1 mV). The worst of the first 16 samples was 59.4 mV at slow and
   91.7 mV at tt. The slowest sample decayed with 1.04 us at slow, a
   margin estimate of 2.36. Kept.
#. A replica of four op-amp halves on two tails and RU/2, so that the
   replica's folding-source share falls by the square root of two
   (``signoff sim --schematic``, 32 samples at tt, on top of attempt 1):
   A2's sigma went from 24.4 to 22.7 mV against the same bench with two
   halves, while its mean moved from -0.8 to -14.5 mV, so A2's three-sigma
   figure went from -74.1 to -82.8 mV. A change of device count redraws
   every sample, so the sigma change is within the draw's own scatter. It
   would add 0.36 mA and a fifth more gate area on VBN, against the
   1.5 us start-up rows. Not kept.

Every row of this section is met with attempt 1. The locked row keeps
8.3 mV at tt, short of the 20 mV (20 %) that was aimed at, because the
replica's folding sources, which attempt 2 addressed, set the spread
there.

One more fixed-seed draw of 32 samples was run outside CI on the design of
attempt 1 (``signoff sim signoff/nunrc.toml cm_hold --corner tt,slow --seed
1000``, commit a78336f, core extracted). It gave A1, A2 and A3 at -58.2,
-78.8 and -84.9 mV at tt (sigma 18.7, 24.8 and 27.3 mV) and at -52.3, -59.1
and -71.1 mV at slow (sigma 15.1, 16.5 and 21.3 mV). The worst of its first
16 samples was 50.8 mV at tt and 42.8 mV at slow, and its lowest margin
estimate 9.70 at tt and 3.58 at slow. The CI draw is the less favourable
of the two at tt, where the two sigmas differ by about 15 %.

11. Wake-up in the 0.5 MHz mode
===============================

The rows are wakeup_time_bw1 and wakeup_time_count_26_bw1, the wake bench
with BW high at COUNT 16 and 26, each at most 6 us from the fall of PD to
within 1 % and 20 mV of the final output. READY rises 1.80 us after PD at
COUNT 16 and 2.80 us at COUNT 26 at every corner, because the sequencer
counts clock cycles, so the filter's own settling after the release must
stay within 4.2 us and 3.2 us. The sequencer is unchanged. Each attempt
below is one ``signoff sim signoff/nunrc.toml wake --at bw=1`` run with
the core extracted and the switch cells from their netlists, on the
working tree of the change that adds the mode, with the added capacitors
at 0.984 of their base capacitors unless the attempt says otherwise.

#. The design as planned, the added capacitors switched in at the
   release: 5.67 and 6.69 us at tt (edge 0.485 MHz) and 6.53 and 7.44 us
   at slow (edge 0.400 MHz). The filter takes 3.87 us after the release at
   tt and 4.73 us at slow, as the ideal prototype's 1 % step settling
   (4.61 us at a 0.40 MHz edge) predicts.
#. The edge placed higher in its window, the added capacitors at 0.9 of
   their base capacitors (a scratch copy of the tree, slow only): edge
   0.418 MHz, 6.33 and 7.29 us. The settling follows the edge, so 6 us at
   COUNT 16 needs about 0.45 MHz at slow, and the cube's spread of 1.9 to
   1 in edge then puts its top corner near 0.75 MHz, outside the window.
   Not kept.
#. A faster settling path, in which the filter settles at 1 MHz and the
   added capacitors join later with their charge already matched (a
   scratch copy, slow only). While BW is low each added plate was held at
   an ideal VDDA/2 source in place of the op-amp output, so every added
   capacitor carries the same differential voltage as its base capacitor,
   and the bench raised BW 2.2 us after the release: 5.44 and 6.48 us. The
   join still costs 1.4 us of settling, from the virtual grounds' common
   mode and the gates' charge, and it moved the bias replica by more than
   10 mV at the join. It needs a delay of about 2.2 us after the release
   inside the macro, because READY rises on the release, a reference for
   the plates, and a design review as a change of topology. Even as run
   it misses at COUNT 26. Not kept.

On the planned topology both rows are set by the spread of the edge. At
COUNT 26 the slow corner would need an edge near 0.59 MHz, whose cube
spread reaches about 1.1 MHz. The final added capacitors, which lift the
pair's Q by 2 % (``doc/failure_added_capacitor_ratio.rst``), give 5.80 and
6.80 us at tt and 6.62 and 7.63 us at slow in the same bench with every
cell drawn. The attempts above used a 12 us record, whose last 0.5 us sets
the final value. At slow and COUNT 26 the output still rings there, and on
the final capacitors that record read 8.57 us against 7.63 us from a longer
one, so the COUNT 26 figures of the attempts may read late by a similar
amount. The bench now runs 2 us longer with BW high, and 4 us at COUNT 26.
Both rows stay in signoff/pending.
