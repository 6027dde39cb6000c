==========================================
Failure: filter resistors silent in .noise
==========================================

1. Symptom
==========

The noise bench gave 100.4 uV rms at tt, 95.5 uV rms at slow and
102.3 uV rms at fast, from the run of commit f46f8ff. A single
sky130_fd_pr__res_high_po_0p69 of the RU length, run alone in .noise at tt
against a plain 35 kOhm resistor, gave no noise of its own where the plain
resistor gave 24.1 nV/rtHz. The filter's twelve resistors were therefore
left out of the figure.

2. Cause
========

The kit's res_high_po subcircuit gives its body and end resistors values
that depend on the voltage across them. ngspice turns such a resistor into
a behavioural source, and behavioural sources make no noise.

3. Fix
======

The noise bench places a plain resistor of the corner's value in parallel
with each of the twelve filter resistors, and a plain resistor of the
negative value with noisy=0 beside it, so the conductances cancel and only
the thermal noise is added. The corner's values are taken in the control
block from single kit resistors of the RIN, RU and RQ lengths. The
single-resistor check with the pair gave 24.5 nV/rtHz for the kit's
36 kOhm. With the fix (commit 341cec0), ``signoff sim signoff/nunrc.toml
noise`` gave 137.6 uV rms at tt, 130.7 uV rms at slow and 140.2 uV rms at
fast with the core extracted, against the stretch limit of 250 uV rms. The
CI run of commit 4fc4fc9 gave the same figures.

The resistors of the bias block (divider, degeneration, compensation zero)
are still silent. They act on the bias lines, which move both outputs of
an op-amp together, so they add mainly common-mode noise.
