=====================
nunrc_switch notes
=====================

1. Design
=========

nunrc_switch is the transmission gate that shorts an integrating capacitor
while INT_SHORT is high. The NMOS and PMOS pass devices are driven by EN and
by a local inverter, so the gate conducts when EN is high. The filter places
one switch across each of C1, CA and CB on both sides, six in all.

At the slow corner both terminals sit at 0.81 V and each pass device sees only
0.81 V of gate drive, so the NMOS sets the on-resistance there and the PMOS
barely conducts. The NMOS keeps the minimum length, which holds its channel
charge (and the step injected into the capacitors at release) to a third of
that of a 0.5 um device. At 20 um width the two lengths give almost the same
resistance at slow (5.1 against 5.0 kOhm). The pass PMOS and the inverter
PMOS use L = 0.35 um, because at 0.15 um a 10 um PMOS leaks 1.8 uA by
punch-through at ff, 1.98 V, 125 C with the full supply across it.

2. Pins
=======

The pins are listed below.

======  =========  ===============================================
Pin     Direction  Description
======  =========  ===============================================
A       analog     one terminal (virtual ground or op-amp output)
B       analog     other terminal
EN      input      conducts when high (INT_SHORT)
VDDA    supply     1.62 to 1.98 V, PMOS bodies
VSSA    supply     ground, NMOS bodies
======  =========  ===============================================

3. Devices
==========

The device sizes are given below. Source and drain areas assume a 0.29 um
diffusion extension.

=========  =====  ============  ========================
Device     Type   W / L (um)    Role
=========  =====  ============  ========================
XMN_PASS   nfet   20 / 0.15     pass device
XMP_PASS   pfet   10 / 0.35     pass device, upper swing
XMI_N      nfet   0.42 / 0.15   enable inverter
XMI_P      pfet   0.84 / 0.35   enable inverter
=========  =====  ============  ========================

4. Results
==========

The figures below come from scratch ngspice 45 transients of single switches
on the combined sky130 model library, 2 us long and averaged over the last
microsecond. The on-resistance run holds A and B at VDDA/2 plus and minus
5 mV with EN high. The off runs hold EN low with A and B at VDDA and VSSA
(rail) or at VDDA/2 plus and minus 0.1 V (0.2 V). The supply figure is the
VDDA current of one switch with EN high, which is its state in power-down.
The specification's limit on the on-resistance is RU/5 (7 kOhm) at slow.

=======  ==================  =========  =========  ==========  ===========
Corner   Conditions          Ron        Off, rail  Off, 0.2 V  IDDA, EN on
=======  ==================  =========  =========  ==========  ===========
tt       tt, 1.8 V, 27 C     371 Ohm    3.8 pA     0.19 pA     3.9 pA
slow     ss, 1.62 V, -40 C   5.12 kOhm  1.7 pA     0.20 pA     3.3 pA
fast     ff, 1.98 V, 125 C   164 Ohm    0.49 nA    0.14 nA     0.17 nA
=======  ==================  =========  =========  ==========  ===========

Figures below about 5 pA are at the level of the simulator's gmin
(1e-12 S) and only show that the leakage is negligible. Six switches add
less than 25 pA at tt and about 1 nA at fast to the power-down current.

5. Notes
========

A minimum gate (0.42/0.15 um NMOS and PMOS) measured about 3.7 MOhm in a
slow-corner run of the same kind, far more than the 92 kOhm quoted in the project
architecture (section 7). The 20 um NMOS is sized from the run, not from that
figure.

The pass devices add about 55 fF of gate capacitance, half to each terminal
when on, and a few fF of junction capacitance, under 2 % of the smallest integrating
capacitor (4.25 pF).
