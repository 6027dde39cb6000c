==================================
Failure: VBP line pole and trim
==================================

1. Symptom
==========

With the folding sources lengthened to 160/2 and the VBP diode kept at one
quarter of a folding source, the bias loop fell to 43.9 degrees at tt and
37.8 degrees at fast. At slow the replica settled 68 mV below the tap and
the loop crossing was not found.

2. Cause
========

The longer folding sources doubled the gate capacitance on VBP while the
diode gm stayed the same, so the VBP pole moved down towards the loop
crossover. The stronger inversion also lowered VBP to 0.26 V at slow, where
the 50 kOhm trim degeneration left the trim device no drain voltage.

3. Fix
======

The VBP diode now carries the current of two folding sources (480/3), which
keeps its pole high. The trim is a wide device (80/1) over only 3.0 kOhm, so
it stays saturated at VBP = 0.25 V.
