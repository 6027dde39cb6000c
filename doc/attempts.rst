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

The row is out of reach with this architecture, because the filter keeps
its 0.4 V differential input on A3 while A2's outputs stop at 1.28 V.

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
