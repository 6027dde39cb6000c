==================================
nunrc_bw_switch  Bandwidth switch
==================================

1. Design
=========

nunrc_bw_switch joins one added capacitor of the 0.5 MHz mode to its
integrator. Six of them sit in nunrc_filter, one beside each of C1, CA and CB
on each side. The added capacitor runs from the op-amp output to the cell's
CX node, and a series transmission gate joins CX to the virtual ground while
BW is high. The gate sits on the virtual-ground side because the signal swing
there is small, so its resistance hardly moves with the signal.

At slow the gate has only about 0.8 V of drive above the virtual ground, and
the virtual ground can sit up to 0.1 V above mid-supply under mismatch. A
plain NMOS at that level sits near threshold with body effect while its PMOS
partner is off. The series NMOS therefore has its own p-well (PW) over deep
n-well. While BW is high a well switch ties PW to the virtual ground, which
removes the body effect, and while BW is low a second well switch ties PW to
VSSA, so that the gate is off hard and the well junction can never be
forward-biased. The PMOS of the gate helps only above about 1 V at slow and
is kept small, because its capacitance also lands on the virtual ground.

While BW is low a discharge gate ties CX to the op-amp output, so the added
capacitor holds no charge and its plate cannot drift with leakage. INT_SHORT
shorts the virtual ground to the output, so every added capacitor is
discharged at the release in both modes. BW is static while PD is low.

2. Pins
=======

The cell's pins are listed below.

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
VG     inout      virtual ground of the integrator
CX     inout      plate of the added capacitor
OUT    inout      op-amp output, the other plate's net
BW     input      high joins CX to VG, low ties CX to OUT
VDDA   supply     also the deep n-well ring
VSSA   supply
=====  =========  ==================================================

3. Devices
==========

The devices and the reason for each size are in the cell's netlist. The
drivers' PMOS are 0.35 um long, because at 0.15 um the off PMOS drew 0.15 to
0.32 uA by punch-through at fast with the full supply across it. The well
switches are narrow and 1 um long, because they carry only junction current
and their own leakage would flow into the virtual ground. The layout draws
the series NMOS in fingers of 10 um (``doc/failure_switch_finger_width.rst``).

4. Results
==========

The figures below are from the bw_switch bench (``benches/bw_switch.sp``)
on the drawn cell, extracted with capacitance only, in the run of
``signoff/nunrc_switch.toml`` within the CI run of commit 1fbffa2. The on-resistance is taken with VG and CX 10 mV
apart around VDDA/2 + 0.1 V and around VDDA/2. The capacitance at VG is
taken at 10 MHz, with CX and OUT held (pin) and with CX and OUT following VG
(to ground alone).

=====================================  ======  ======  ======  =======
Figure                                 tt      slow    fast    Limit
=====================================  ======  ======  ======  =======
series gate at VDDA/2 + 0.1 V (Ohm)    57.6    569     28.4    800
series gate at VDDA/2 (Ohm)            30.3    97.9    21.5
discharge gate, worst level (kOhm)     1.83    42.0    0.55
leakage out of VG, BW low (nA)         0.008   0.007   0.38
capacitance at VG, BW high (fF)        200     182     199
capacitance at VG, BW low (fF)         94      98      89
VG to ground alone, BW high (fF)       123     108     130
VG to ground alone, BW low (fF)        67      72      63
=====================================  ======  ======  ======  =======

The zero that the series gate makes with C1X (7.05 pF) stays above 39 MHz
at slow. The discharge gate only has to hold the capacitor discharged over
microseconds, so 42 kOhm at slow is ample. The capacitance at VG is part of
the loop benches' load in both modes.
