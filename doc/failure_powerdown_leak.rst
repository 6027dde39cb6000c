==================================
Failure: power-down leakage path
==================================

1. Symptom
==========

The first power-down run drew 18 uA at tt with PD high, against a 2 uA
budget for the whole macro.

2. Cause
========

With the divider open the tap floated up and kept the error-amplifier input
devices on. Current ran from the VDDA clamp on the mirror node, through both
input devices and the degeneration resistor, into the VSSA clamp on the
error-amplifier output.

3. Fix
======

An NMOS clamp now pulls the tap to VSSA in power-down, which turns off the
replica input and the error amplifier. The power-down current is 1 nA at tt
and 0.92 uA at fast, 125 C, for the bias block and three op-amps.
