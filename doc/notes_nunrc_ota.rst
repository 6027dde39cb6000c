=====================================
nunrc_ota folded-cascode op-amp notes
=====================================

1. Design
=========

nunrc_ota is a fully differential NMOS-input folded cascode with no
common-mode feedback. Its output common mode is held by the negative
common-mode transconductance Gmc acting through the filter resistors, and
by the bias loop in nunrc_bias, which sets the folding current so that a
replica of the op-amp carries no net output current at mid-supply.

The input stage is sized at the slow corner (ss, 1.62 V, -40 C), where the
inputs sit at 0.81 V. A wide, minimum-length pair in weak inversion leaves
the tail about 0.2 V, and a long tail keeps its output conductance, and
with it Gmc, as low as that drain voltage allows. The bodies of the pair
are tied to TAIL, which removes the body effect from the pair VGS and gains
30 mV of tail drain voltage at slow. The pair must therefore sit in its own
p-well over deep n-well in the layout. OUTP rises when INP rises.

Each PMOS folding source carries the pair current of its side plus 59 uA
for the output branch. The output common-mode error under mismatch is set
by the output current balance of each op-amp against the replica, and the
folding sources dominate it. They are long (L = 3 um) and large for that
reason. The NMOS sinks copy the tail geometry (L = 4 um, same current per
finger), so their ratio to the tail holds over corners.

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
XMINP, XMINN                nfet  1000/0.15    50  122       VGS 0.605 V at slow, 3.15 mS at tt
XMTAIL                      nfet  1250/4       50  243       low output conductance at 0.2 V
XMFOLDP, XMFOLDN            pfet  240/3        8   181       output current matching
XMCASPP, XMCASPN            pfet  40/0.15      4   59        folding-node pole
XMCASNP, XMCASNN            nfet  20/0.5       2   59        small output capacitance
XMSINKP, XMSINKN            nfet  312/4        12  59        tail geometry, tracks the tail
XMOFFBP, XMOFFBPC           pfet  1/0.15       1   0         holds a gate line in power-down
XMOFFBN, XMOFFBNC           nfet  1/0.15       1   0         holds a gate line in power-down
==========================  ====  ===========  ==  ========  ===================================

4. Measured figures
===================

4.1 Loop gain
-------------

The loop figures come from ``signoff sim signoff/nunrc.toml opamp_loop``
on the schematic with junction areas and wire estimates. The bench is A1 in
its reset configuration (C1 shorted by nunrc_switch, RF and RIN of RU, the
next stage's RU to mid-supply), broken at both outputs in antiphase.
The dc gain is that of the loop. With C1 shorted the feedback factor is
close to one, so it is also the op-amp gain with the filter load.

======  ========  =========  ============  ==========
Corner  PM (deg)  UGF (MHz)  Loop dc (dB)  Output CM
======  ========  =========  ============  ==========
tt      59.6      221        32.3          0.899 V
slow    56.7      244        33.8          0.807 V
fast    63.0      189        29.5          0.990 V
======  ========  =========  ============  ==========

Note that the fast-corner gain is below the 32 dB budget. The load (RIN and
the next stage's RU in parallel, about 14 kOhm per side at fast) limits it,
and the longer PMOS cascodes that would raise it cost the slow-corner phase
margin.

4.2 Common-mode transconductance
--------------------------------

Gmc, Goc and \|Gmc\| R come from ``signoff sim signoff/nunrc.toml criterion``,
with R the corner value of RU. The pair VGS, tail voltage and pair gm were
taken from a scratch operating point of one op-amp biased by nunrc_bias,
with both inputs and both outputs held at VDDA/2.

======  ==========  ==========  ============  =========  =======  =======  ========
Corner  Gmc (uA/V)  Goc (uA/V)  -Gmc/Goc      -Gmc R     gm (mS)  VGS (V)  Tail (V)
======  ==========  ==========  ============  =========  =======  =======  ========
tt      -9.16       0.72        12.6          0.32       3.15     0.508    0.392
slow    -17.98      0.83        21.6          0.69       3.43     0.605    0.205
fast    -6.55       0.72        9.1           0.21       2.83     0.392    0.598
======  ==========  ==========  ============  =========  =======  =======  ========

The same runs give a standing output current at mid-supply of -0.10 uA
(tt), -0.19 uA (slow) and +0.01 uA (fast), which is the residual of the
bias loop.

4.3 Output common mode under mismatch
-------------------------------------

The mismatch figures come from ``signoff sim signoff/nunrc.toml cm_hold``
with 16 fixed-seed samples on the whole filter. The limit is 100 mV from
VDDA/2 for every op-amp output.

======  ==============  ======================================
Corner  Worst (mV)      Sigma per op-amp, A1 / A2 / A3 (mV)
======  ==============  ======================================
tt      47.3            14.7 / 18.2 / 22.0
slow    58.8            13.4 / 18.7 / 28.6
======  ==============  ======================================

5. Tail output conductance
==========================

The table gives the output conductance of the tail device alone (1250/4,
nf = 50) against its drain voltage at ss, 1.62 V, -40 C, with its gate at
the 0.658 V that nunrc_bias sets at that corner. The pair leaves the tail
at 0.205 V there.

========  ========  ===========
VDS (V)   ID (uA)   gds (uA/V)
========  ========  ===========
0.100     220.0     257.4
0.140     226.0     87.1
0.160     227.4     61.3
0.175     228.2     50.1
0.200     229.3     39.0
0.205     229.5     37.5
0.250     231.0     29.0
0.300     232.3     24.7
0.400     234.6     21.2
========  ========  ===========

6. Common-mode runaway outside the bound
========================================

With every filter resistor scaled beyond the stable bound, the criterion
bench drives the common mode towards a rail. The output common mode of the
filter stops at 0.348 V (tt), 0.309 V (slow) and 0.413 V (fast), against
the 0.25 V row. At the end of the tt run A2's outputs sit at 1.28 V, where
its folding sources and PMOS cascodes run out of headroom, and A3's
outputs sit at 0.55 V and 0.15 V because the filter still imposes the
0.4 V differential input. A3's common mode can therefore reach the row
only if its lower output comes within 50 mV of VSSA. Halving the
output-branch current brought the tt figure only to 0.303 V and cost about
28 % of the unity-gain frequency (138 MHz at fast), so it was not kept.
