=====================
nunrc_switch notes
=====================

1. Design
=========

nunrc_switch is the transmission gate that shorts an integrating capacitor
while INT_SHORT is high. The filter places one switch across each of C1, CA
and CB on both sides, six in all. The gate conducts when EN is high. EN drives
two local stages, ENB for the PMOS and ENG for the NMOS.

At the slow corner both terminals sit at 0.81 V and each pass device sees only
0.81 V of gate drive, so the NMOS sets the on-resistance there and the PMOS
barely conducts. The NMOS keeps the minimum length, which holds its channel
charge to a third of that of a 0.5 um device at almost the same resistance
(5.1 against 5.0 kOhm at 20 um and slow). The pass PMOS and the inverter
PMOS use L = 0.35 um or more, because at 0.15 um a 10 um PMOS leaks 1.8 uA
by punch-through at ff, 1.98 V, 125 C with the full supply across it.

The gate drivers turn the switch on in about 2 ns and off slowly. ENB is
pulled up and ENG pulled down through stacked long devices, so the pass
devices turn off on a ramp instead of a step. A 1 ns turn-off injected
enough charge into the virtual grounds to move the bias replica output by
18 mV at the slow corner, and the ramp brings that to below 2 mV.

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

=================  =====  ============  =================================
Device             Type   W / L (um)    Role
=================  =====  ============  =================================
XMN_PASS           nfet   20 / 0.15     pass device
XMP_PASS           pfet   10 / 0.35     pass device, upper swing
XMI_N              nfet   0.42 / 0.15   ENB pull-down, fast turn-on
XMI_P1, XMI_P2     pfet   0.42 / 8      ENB pull-up stack, slow turn-off
XMG_P              pfet   0.84 / 0.15   ENG pull-up, fast turn-on
XMG_N1, XMG_N2     nfet   0.42 / 16     ENG pull-down stack, slow turn-off
=================  =====  ============  =================================

4. Results
==========

The on-resistance and leakage figures come from ngspice 45 transients of
single switches, 2 us long and averaged over the last microsecond, on the
binned and on the continuous sky130 model libraries, which gave the same
values. The on-resistance run holds A and B at VDDA/2 plus and minus 5 mV
with EN high. The off runs hold EN low with A and B at VDDA and VSSA (rail)
or at VDDA/2 plus and minus 0.1 V (0.2 V). The supply figure is the VDDA
current of one switch with EN high, which is its state in power-down. The
limit on the on-resistance is RU/5 (7 kOhm) at slow.

=======  ==================  =========  =========  ==========  ===========
Corner   Conditions          Ron        Off, rail  Off, 0.2 V  IDDA, EN on
=======  ==================  =========  =========  ==========  ===========
tt       tt, 1.8 V, 27 C     371 Ohm    3.8 pA     0.19 pA     5.9 pA
slow     ss, 1.62 V, -40 C   5.12 kOhm  1.7 pA     0.20 pA     5.0 pA
fast     ff, 1.98 V, 125 C   164 Ohm    1.5 nA     0.14 nA     0.18 nA
=======  ==================  =========  =========  ==========  ===========

Figures below about 5 pA are at the level of the simulator's gmin
(1e-12 S) and only show that the leakage is negligible.

The turn-off timing below comes from the same kind of run with EN stepped
low in 1 ns and 4 pF on terminal B. The delay runs from the EN fall to ENG
crossing 90 % of VDDA, and the ramp from 90 % to 10 %.

=======  ===========  ==========  =============
Corner   ENG delay    ENG ramp    ENG rise (on)
=======  ===========  ==========  =============
tt       146 ns       75 ns       1.6 ns
slow     216 ns       78 ns       2.0 ns
fast     149 ns       178 ns      1.4 ns
=======  ===========  ==========  =============

The integrators are therefore released up to about 0.33 us after INT_SHORT
falls.

5. Layout
=========

``layout/nunrc_switches.py`` draws nunrc_switch and the bandwidth switch
nunrc_bw_switch with the row, deep n-well and spine helpers of
``layout/nunrc_core.py``. ``make layout`` writes both cells to
``build/gds``. The device table at the top of the script mirrors each
schematic, and the script checks every drawn width against it. The rows of
nunrc_switch are listed below, from the bottom of the cell.

=====  ======  ===================  =====================================
Row    Body    Devices              Fingers
=====  ======  ===================  =====================================
1      VSSA    XMI_N, XMG_N1        one each
2      VSSA    XMN_PASS, XMG_N2     XMN_PASS in two of 10 um
3      VDDA    XMP_PASS, XMG_P      one each, XMP_PASS 10 um
4      VDDA    XMI_P1, XMI_P2       one each
=====  ======  ===================  =====================================

The rows of nunrc_bw_switch are listed below in the same way.

=====  ======  =================================  ========================
Row    Body    Devices                            Fingers
=====  ======  =================================  ========================
1      VSSA    XMI_N, XMG_N, XMW_OFF, XMD_N       one each
2      PW      XMS_N, XMW_ON                      XMS_N in ten of 10 um
3      VDDA    XMS_P, XMD_P, XMI_P, XMG_P         XMS_P in two of 10 um
=====  ======  =================================  ========================

The pass devices of each cell sit in adjacent rows next to the terminal
spines. In the two-finger XMN_PASS, A has the middle strip, so the virtual
ground carries less junction than the op-amp output. In XMS_N, VG has five
strips and CX six.

XMS_N and XMW_ON share a p-well PW over deep n-well, ringed by n-well tied
to VDDA. XMW_OFF is drawn in the VSSA row outside PW, because inside it its
VSSA source would forward-bias the well. The extracted netlist puts the
bodies of all ten XMS_N fingers and of XMW_ON on PW and that of XMW_OFF on
VSSA.

Every series NMOS finger is 10 um wide. The models raise the threshold of
narrow fingers, which matters where the gate has only 0.81 V of drive
(``failure_switch_finger_width.rst``).

The figures below come from ``signoff run signoff/nunrc_switch.toml``
(DRC in the KLayout and Magic decks, LVS, area, and the two rows on the
capacitance-only extraction) within the CI run of commit 1fbffa2.

=======================  ===============  ================
Figure                   nunrc_switch     nunrc_bw_switch
=======================  ===============  ================
Size (um)                31.34 x 48.37    24.66 x 56.48
Area (um2)               1516             1393
DRC errors (KLayout)     0                0
DRC errors (Magic)       0                0
LVS                      match            match
Wiring (fF, all nets)    101.5            182.1
=======================  ===============  ================

The on-resistance rows of that run are given below. nunrc_switch holds A
and B 10 mV apart about VDDA/2 with EN high through the bench's edge
driver, and nunrc_bw_switch holds VG and CX 10 mV apart about VDDA/2 +
0.1 V with BW high.

=======  ==================  ====================  ======================
Corner   Conditions          nunrc_switch (kOhm)   nunrc_bw_switch (Ohm)
=======  ==================  ====================  ======================
tt       tt, 1.8 V, 27 C     0.373                 57.6
slow     ss, 1.62 V, -40 C   5.26                  569
fast     ff, 1.98 V, 125 C   0.164                 28.4
Limit                        at most 7             at most 800
=======  ==================  ====================  ======================

6. Notes
========

A minimum gate (0.42/0.15 um NMOS and PMOS) measured about 3.7 MOhm in a
slow-corner run of the same kind, far more than the 92 kOhm quoted in the
project architecture (section 7). The 20 um NMOS is sized from the run, not
from that figure.

Note that the fall of EN turns on the long PMOS stack, whose inversion
charge comes from VDDA. In the wake bench the six switches draw a pulse of
0.37 to 0.70 pC from VDDA at the release, which lifts the supply current
more than 5 % above its final value for about 0.35 ns.

The pass devices add about 55 fF of gate capacitance, half to each terminal
when on, and a few fF of junction capacitance, under 2 % of the smallest
integrating capacitor (4.25 pF).
