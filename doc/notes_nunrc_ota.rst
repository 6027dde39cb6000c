=====================================
nunrc_ota folded-cascode op-amp notes
=====================================

1. Design
=========

nunrc_ota is a fully differential NMOS-input folded cascode with no
common-mode feedback. Its output common mode is held by the negative
common-mode transconductance Gmc acting through the filter resistors, and
by the bias loop in nunrc_bias, which sets the folding current so that a
replica half-circuit carries no net output current at mid-supply.

The input stage is sized at the slow corner (ss, 1.62 V, -40 C), where the
inputs sit at 0.81 V. A wide, minimum-length pair in weak inversion leaves
the tail about 0.175 V, and a long tail keeps its output conductance, and
with it Gmc, as low as that drain voltage allows. OUTP rises when INP rises.

Each PMOS folding source carries the pair current of its side plus 60 uA
for the output branch. The NMOS sinks share VBN with the tail but use
L = 1 um to keep the gate load of the VBN line down. Their current ratio to
the tail therefore moves over corners, and the replica in nunrc_bias
follows the same ratio, so the bias loop removes the difference.

In power-down nunrc_bias pulls the PMOS gate lines to VDDA and the NMOS gate
lines to VSSA, and four minimum clamps in each op-amp hold its own gate
lines there as well. The outputs then float.

2. Pins
=======

The pin order below is fixed, because the filter top instantiates it.

=====  =========  ===============================================
Pin    Direction  Description
=====  =========  ===============================================
INP    input      non-inverting input
INN    input      inverting input
OUTP   output     positive output
OUTN   output     negative output
VBN    bias       NMOS tail and sink gates
VBNC   bias       NMOS cascode gates
VBP    bias       PMOS folding-source gates, set by the bias loop
VBPC   bias       PMOS cascode gates
PD     input      power-down, active high
PDB    input      inverted power-down from nunrc_bias
VDDA   supply     1.62 to 1.98 V
VSSA   supply     ground
=====  =========  ===============================================

3. Devices
==========

The devices and their currents at tt, 1.8 V, 27 C are listed below. Each
transistor is nfet_01v8 or pfet_01v8, and widths are totals over fingers.

==========================  ====  ===========  ==  ========  ===================================
Device                      Type  W/L (um)     nf  I (uA)    Reason for size
==========================  ====  ===========  ==  ========  ===================================
XMINP, XMINN                nfet  1000/0.15    50  121       VGS 0.635 V at slow, 3.2 mS at tt
XMTAIL                      nfet  1250/4       50  242       low output conductance at 0.175 V
XMFOLDP, XMFOLDN            pfet  160/1        8   180       0.3 V drop at 180 uA
XMCASPP, XMCASPN            pfet  40/0.15      4   59        folding-node pole
XMCASNP, XMCASNN            nfet  20/0.5       2   59        small output capacitance
XMSINKP, XMSINKN            nfet  165/1        6   59        60 uA from VBN, light line load
XMOFFBP, XMOFFBPC           pfet  1/0.15       1   0         holds a gate line in power-down
XMOFFBN, XMOFFBNC           nfet  1/0.15       1   0         holds a gate line in power-down
==========================  ====  ===========  ==  ========  ===================================

4. Measured figures
===================

The loop figures come from ``signoff sim signoff/nunrc.toml opamp_loop``
on the schematic with junction areas and wire estimates. The bench is A1 in
its reset configuration (C1 shorted by nunrc_switch, RF and RIN of RU, the
next stage's RU to mid-supply), broken at both outputs in antiphase.
The dc gain is that of the loop, which includes the feedback factor.

======  ========  ========  ============  ==========
Corner  PM (deg)  UGF (MHz) Loop dc (dB)  Output CM
======  ========  ========  ============  ==========
tt      61.6      230       31.9          0.895 V
slow    58.8      246       33.7          0.803 V
fast    64.9      204       29.1          0.986 V
======  ========  ========  ============  ==========

Gmc and Goc were taken from a scratch operating-point run of one op-amp
biased by nunrc_bias, with both outputs held at VDDA/2 by sources. Gmc is
the change of one output current with both inputs moved together by
+/-5 mV, and Goc is the change with both outputs moved together. |Gmc| R uses
R = 35 kOhm scaled by 1.00, 1.10 and 0.81 for tt, slow and fast.

======  ===========  ===========  ==========  =========  ========  ==========
Corner  Gmc (uA/V)   Goc (uA/V)   |Gmc|/Goc   |Gmc| R    gm (mS)   tail (V)
======  ===========  ===========  ==========  =========  ========  ==========
tt      -8.83        1.34         6.6         0.31       3.19      0.343
slow    -20.7        1.21         17.1        0.80       3.45      0.175
fast    -6.31        1.60         3.9         0.18       2.86      0.531
======  ===========  ===========  ==========  =========  ========  ==========

Note that |Gmc| R at slow is above the 0.7 design target, although the
criterion bound of 1.40 still leaves a margin of 1.75. The same run shows
-0.36 uA (tt), -0.51 uA (slow) and -0.31 uA (fast) of standing output
current at mid-supply, which is the residual of the bias loop.

5. Tail output conductance
==========================

The table gives the output conductance of the tail device alone (1250/4,
nf = 50) against its drain voltage at ss, 1.62 V, -40 C, with its gate at
the 0.658 V that nunrc_bias sets at that corner. The pair leaves the tail
at 0.175 V there.

========  ========  ===========
VDS (V)   ID (uA)   gds (uA/V)
========  ========  ===========
0.100     220.0     257.4
0.140     226.0     87.1
0.160     227.4     61.3
0.175     228.2     50.1
0.200     229.3     39.0
0.250     231.0     29.0
0.300     232.3     24.7
0.400     234.6     21.2
========  ========  ===========
