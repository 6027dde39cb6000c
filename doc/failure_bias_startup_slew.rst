===================================
Failure: slow bias-loop start-up
===================================

1. Symptom
==========

With XCCOMP at 9.8 pF the replica output needed 2.0 us at tt and 2.8 us at
slow to settle within 10 mV after PD fell, against the 1.5 us row.

2. Cause
========

After PD falls EAOUT starts at VSSA and must ramp up to the trim threshold
before the loop closes. While the replica is saturated the degenerated
error amplifier gives only a few microamperes for the 0.1 V error, and the
tap follows ROUT through XRLOAD, which reduces the error further. The large
capacitor made that ramp last about 2 us.

3. Fix
======

Doubling the VBP diode raised the VBP pole, so the loop now keeps its
margin with XCCOMP at 3.2 pF and XREDEG at 80 kOhm. Start-up is 0.87 us at
tt and 1.19 us at slow in the scratch transient, and the wake testbench
gives 1.25 us at slow.
