==============================
Failure: bias line sizing
==============================

1. Symptom
==========

In the first operating point at tt the replica output sat 0.3 V above the
tap, and the PMOS cascode line VBPC was at 0.12 V.

2. Cause
========

The NMOS sinks (75/1) shared VBN with the L = 4 tail, but at the same VGS
the shorter device carries less than half the current per square, so each
sink gave 27 uA instead of 60 uA. The VBPC diode (2/2) was too narrow and
needed almost the whole supply for 20 uA.

3. Fix
======

The sinks were widened to 165/1 in the op-amp and the replica, and the VBPC
diode to 4/1, which puts VBPC at 0.43 V and leaves the folding sources
0.31 V at tt.
