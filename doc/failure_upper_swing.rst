==================================
Failure: upper output swing at fast
==================================

1. Symptom
==========

With every filter resistor beyond the stable bound and the source at its
common mode, the output common mode ran away towards VDDA and stopped
0.39 V below it at ff, 1.98 V, 125 C, against the 0.25 V row. At tt and
slow it reached 0.16 V and 0.13 V.

2. Cause
========

The runaway stops where the op-amp's upper output devices leave
saturation. At ff, 125 C the 240/3 folding sources, at 180 uA each, needed
about 0.27 V and the PMOS cascodes about 0.1 V, so A3's outputs could not
rise above about 1.6 V. A shorter VBPC diode that tracks the cascode gave
0.36 V, still short.

3. Fix
======

The folding sources (and their replicas and the VBP diode) are 2.5 times
wider at the same 3 um length, 600/3 in 15 um fingers. Their saturation
voltage falls by about 1.6 times, and since the length is unchanged their
current mismatch stays about the same, while the larger area lowers it in
moderate inversion. The schematic gave 0.239 V at fast, with the bias loop
at 52.8 degrees at fast and the op-amp at 59.3 degrees at slow. The attempts
are in ``doc/attempts.rst`` (section 4).
