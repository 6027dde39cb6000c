================================
Failure: VBP trim out of range
================================

1. Symptom
==========

With the fixed part of the VBP diode current at nine tenths of the need at
tt, the bias loop settled at tt but ran out of range at the slow corner.
The trim current fell to zero and the replica output stayed above the tap.

2. Cause
========

The trim NMOS can only add current to the VBP diode. The ratio between the
folding sources and the IBIAS mirrors moves by about 10 % over corners, so
at ss, 1.62 V, -40 C the fixed part alone already met the need.

3. Fix
======

The fixed part was cut to about four fifths (XMNFIX 14/2), and the trim
degeneration was lowered to 50 kOhm so that the trim covers the rest at
every corner. The trim carries 6 uA at slow, 9 uA at tt and 12 uA at fast.
