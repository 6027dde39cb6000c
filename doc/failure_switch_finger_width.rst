====================================
Failure: narrow switch NMOS fingers
====================================

1. Symptom
==========

The first drawing of nunrc_switch passed DRC and LVS but missed
switch_on_resistance on its extraction. It measured 10.06 kOhm at slow
against the 7 kOhm limit, while the schematic gives 5.12 kOhm at the same
corner.

2. Cause
========

XMN_PASS was drawn as eight fingers of 2.5 um. LVS merges them into the
schematic's 20 um device, but the extraction simulates each finger at its
own width, and the sky130 models give narrow NMOS a higher threshold. At
slow the gate has only 0.81 V of drive with body effect, so the device sits
near threshold and the resistance follows the threshold steeply. The
table below gives a 20 um NMOS split into equal fingers, from an ngspice
operating point at slow with the terminals at 0.815 and 0.805 V and the
gate at VDDA.

============  ==================
Finger (um)   Ron at slow (kOhm)
============  ==================
2.5           10.06
5             8.12
10            5.26
20            5.12
============  ==================

The series NMOS of nunrc_bw_switch follows the same trend. In the same
kind of run at VDDA/2 + 0.1 V with the body on the source, its 100 um
measures 799 Ohm in 5 um fingers and 572 Ohm in 10 um fingers, against
546 Ohm as one device.

3. Fix
======

Every series NMOS finger is 10 um wide. XMN_PASS is two fingers and XMS_N
ten. The pass PMOS XMP_PASS is one 10 um finger, the schematic's own size,
and XMS_P two. With that drawing the extracted rows measure 5.26 kOhm and
569 Ohm at slow.
