===================================
Failure: IBIAS power-down switch
===================================

1. Symptom
==========

At the slow corner the first nunrc_bias drew only 6.9 uA of the 10 uA
IBIAS, and every line followed it down by a third. The tail fell to
160 uA and the op-amp bandwidth with it.

2. Cause
========

The power-down switch was an NMOS in series between the IBIAS pin and the
input diode. With its gate at VDDA and its source at the diode VGS it had
only about 0.85 V of drive at ss, 1.62 V, -40 C, so it dropped 0.7 V and
pushed the bench mirror out of saturation.

3. Fix
======

The diode drain now connects straight to the pin, and the switch sits in the
gate connection, where it carries no current. In power-down the gate is
pulled to VSSA, so the pin draws nothing.
