=================================
Failure: bias loop at low supply
=================================

1. Symptom
==========

At ff, 1.62 V, 125 C with low passives the bias loop kept 34.8 degrees of
phase margin, with its crossover up at 8.1 MHz, against the 45-degree row.
At the nominal supply of the same corner it kept 55 degrees.

2. Cause
========

The error-amplifier half tails were mirrored from the IBIAS diode at a high
current density. At 1.62 V and 125 C they had too little drain voltage and
went into triode. A half tail in triode conducts in parallel with the
degeneration resistor between the sources, which raised the error
amplifier's Gm and the loop gain, and the crossover moved up to the pole of
the VBP line.

3. Fix
======

The half tails are mirrored from VBN at 100/4, about a sixth of the current
density, so they stay saturated at 1.62 V (0.13 V of drain voltage at
slow). The pair (40/1) has its bodies on its sources, the degeneration is
40 kOhm, and a 4.3 kOhm resistor in series with the 3.9 pF compensation
capacitor adds a zero near 10 MHz. The extracted bias loop keeps 62.6
degrees at ff, 1.62 V, 125 C, and the case is held by the project row
bias_loop_low_supply at every corner. The attempts are in
``doc/attempts.rst`` (section 7).
