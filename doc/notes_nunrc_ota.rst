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
reason. Their width (600 um in 15 um fingers) lowers their saturation
voltage so that the outputs can come within 0.25 V of VDDA at ff, 125 C
(``doc/failure_upper_swing.rst``). The figures of sections 4 to 7 were taken
with the earlier 240/3 folding sources, unless a table says otherwise. The NMOS sinks copy the tail geometry (L = 4 um, 25 um fingers), so
their ratio to the tail holds over corners.

The output resistance is set by the PMOS side, where the folding node is
loaded by the drain conductance of the minimum-length pair. The PMOS
cascodes are 0.2 um long so that their intrinsic gain, and with it the
output resistance, stays high at ff, 125 C. The op-amps' output conductance
acts on the filter like a loss on every integrator, so it sets how far the
op-amps lower the passband edge and how much that shift depends on process
(section 4.3). A MIM capacitor from each folding node to its output carries
the signal current past the cascode above the unity-gain frequency and
recovers the phase margin that the longer cascode costs.

VBPC comes from the diode XMBPC in nunrc_bias at 20 uA. It is short and
narrow, so its threshold and overdrive track those of the cascodes and the
folding sources keep a nearly constant margin above saturation at every
corner (section 6).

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
XMINP, XMINN                nfet  1008/0.15    48  122       VGS 0.602 V at slow, 3.17 mS at tt
XMTAIL                      nfet  1250/4       50  244       low output conductance at 0.2 V
XMFOLDP, XMFOLDN            pfet  600/3        40  178       upper swing at fast, matching
XMCASPP, XMCASPN            pfet  40/0.2       4   57        output resistance at ff, 125 C
XMCASNP, XMCASNN            nfet  20/0.5       2   57        small output capacitance
XMSINKP, XMSINKN            nfet  300/4        12  57        tail geometry, tracks the tail
XMOFFBP, XMOFFBPC           pfet  1/0.15       1   0         holds a gate line in power-down
XMOFFBN, XMOFFBNC           nfet  1/0.15       1   0         holds a gate line in power-down
==========================  ====  ===========  ==  ========  ===================================

The capacitors are cap_mim_m3_1. The bottom plate (c1) of each bypass
capacitor is placed on the output, so that its parasitic loads the output
and not the folding node.

==========================  ============  =========  ==================================
Device                      W/L (um)      C (pF)     Reason for size
==========================  ============  =========  ==================================
XCFFP, XCFFN                9/9           0.16       phase margin at slow
==========================  ============  =========  ==================================

4. Measured figures
===================

4.1 Small-signal figures
------------------------

The figures below come from ``signoff sim signoff/nunrc.toml opamp_figures``
(``benches/crossings.toml`` for the crossings). One op-amp is biased by
nunrc_bias with its inputs and outputs held at VDDA/2, the filter's
operating point. gm is the short-circuit transconductance per side, Rout
the output resistance per side and the gain their product. Cin and Cout are
the input and output capacitances of the half circuit at 10 MHz, and the gm
pole is the single pole that gives the transconductance's phase at
100 MHz. The first columns are for the op-amp before this change (L = 0.15
cascodes, XMBPC 4/1, commit 114ea96).

===================  =======  =========  =========  =========  =========  ========  =========
Corner               gm (mS)  Rout (k)   Rout (k)   Gain (dB)  Gain (dB)  Cin (fF)  gm pole
                              before     after      before     after      after     (MHz)
===================  =======  =========  =========  =========  =========  ========  =========
tt                   2.84     86.6       343        47.8       59.8       1673      197
slow                 3.12     122        406        51.6       62.0       1654      205
fast                 2.49     51.8       238        42.0       55.5       1699      187
hot_res_high         2.10     121        357        48.1       57.5       1580      160
cold_res_low         3.11     56.3       266        44.8       58.4       1624      233
fast_hot_low_supply  2.33     42.2       203        39.6       53.5       1675      180
slow_low_passives    3.12     122        406        51.6       62.0       1655      202
fast_high_passives   2.48     51.8       239        42.0       55.5       1699      192
===================  =======  =========  =========  =========  =========  ========  =========

The input capacitance is mostly the pair's gate capacitance and lies
between 0.34 and 0.46 times CA at every corner. A minimum-length PMOS cascode has an
intrinsic gain (gm/gds) of 5.0 at ff, 125 C against 10.2 at ss, -40 C,
which made the output resistance fall by 2.3 times from slow to fast. At
L = 0.2 um it is 22.5 at fast and 38.0 at slow.

4.2 Loop gain
-------------

The loop figures come from ``signoff sim signoff/nunrc.toml opamp_loop``
on the schematic with junction areas and wire estimates. The bench is A1 in
its reset configuration (C1 shorted by nunrc_switch, RF and RIN of RU, the
next stage's RU to mid-supply), broken at both outputs in antiphase.
The dc gain is that of the loop. With C1 shorted the feedback factor is
close to one, so it is also the op-amp gain with the filter load.

===================  ========  =========  ============  ==========
Corner               PM (deg)  UGF (MHz)  Loop dc (dB)  Output CM
===================  ========  =========  ============  ==========
tt                   62.8      194        33.5          0.899 V
slow                 61.0      210        34.6          0.807 V
fast                 65.0      172        31.4          0.990 V
hot_res_high         62.6      147        32.2          0.808 V
cold_res_low         62.3      225        32.8          0.989 V
fast_hot_low_supply  65.7      162        30.7          0.809 V
slow_low_passives    59.9      212        32.1          0.808 V
fast_high_passives   66.6      171        33.8          0.989 V
===================  ========  =========  ============  ==========

The longer cascodes alone (without XCFF) lowered the phase margin at slow
from 55.5 to 52.5 degrees, because the cascode's own drain conductance no
longer helps to hold the folding node down. The bypass capacitors give it
back with margin. Note that the unity-gain frequency at hot_res_high is
147 MHz, slightly below the plan's 150 MHz for A1 and A2, and that the loop
gain at fast_hot_low_supply is below the 32 dB budget because the filter
load, not the op-amp, limits it.

4.3 Passband-edge shift
-----------------------

The table gives the filter's passband edge from ``signoff sim
signoff/nunrc.toml ac`` and the crossing configuration, before and after
this change, and the shift against the edge with ideal op-amps. The ideal
edge is that of ``nunrc.nodal`` at the corner's res_high_po and MIM values,
and a scratch ac run with ideal amplifiers in place of nunrc_ota agreed with
it within 0.06 %. The model column is ``nunrc.nodal`` fed with the figures
of section 4.1 (``OpAmp.transconductor``, wire estimates added to Cin and
Cout). Gout R is RU over Rout.

===================  =========  ========  ========  =========  ========  ========  ========  ========
Corner               Ideal      Edge      Shift     Gout R     Edge      Shift     Model     Gout R
                     (MHz)      before    before    before     after     after     after     after
===================  =========  ========  ========  =========  ========  ========  ========  ========
tt                   0.9979     0.9530    -4.50 %   0.40       0.9712    -2.67 %   -2.60 %   0.10
slow                 0.8191     0.7902    -3.53 %   0.31       0.7993    -2.42 %   -2.27 %   0.09
fast                 1.2245     1.1386    -7.01 %   0.62       1.1837    -3.33 %   -3.20 %   0.13
hot_res_high         0.7507     0.7149    -4.77 %   0.34       0.7260    -3.29 %   -3.26 %   0.12
cold_res_low         1.3359     1.2599    -5.69 %   0.52       1.2978    -2.85 %   -2.72 %   0.11
fast_hot_low_supply  1.2245     1.1226    -8.32 %   0.76       1.1793    -3.69 %   -3.59 %   0.16
slow_low_passives    1.3791     1.3248    -3.94 %   0.23       1.3409    -2.77 %   -2.54 %   0.07
fast_high_passives   0.7272     0.6792    -6.60 %   0.83       0.7056    -2.97 %   -2.90 %   0.18
===================  =========  ========  ========  =========  ========  ========  ========  ========

Before the change the model put the shift at -6.16 % at fast_high_passives
and -3.44 % at slow_low_passives, and with Rout made infinite at -2.13 %
and -2.16 %. Taking Cin, Cout or the gm pole from slow_low_passives moved
the first figure by less than 0.05 %, so the process dependence came from
the output conductance, which was 0.83 of
the filter's unit conductance at ff, 125 C with high passives and 0.23 at
ss, -40 C with low passives. The reset-configuration loop gain hid it,
because gm RU is higher at the first crossing and balances the lower
output resistance at DC. More IBIAS raises gm and the output conductance
together, so it did not move the edge either.

The two extreme crossings now differ by 0.20 % (ac bench), and the shift
lies between -2.42 % and -3.69 % at every corner and crossing. The
remaining spread follows gm RU (75 at fast_hot_low_supply, 119 at slow).
The input capacitance raises the edge by 0.9 to 1.7 % in the model,
because its excess phase raises the biquad Q, and the ripple is now 0.57 to 0.63 dB.

4.4 Common-mode transconductance
--------------------------------

Gmc, Goc and \|Gmc\| R come from ``signoff sim signoff/nunrc.toml criterion``,
with R the corner value of RU. The pair VGS, tail voltage and pair gm were
taken from a scratch operating point of one op-amp biased by nunrc_bias,
with both inputs and both outputs held at VDDA/2.

======  ==========  ==========  ============  =========  =======  =======  =======  ========
Corner  Gmc (uA/V)  Goc (uA/V)  -Gmc/Goc      -Gmc R     Margin   gm (mS)  VGS (V)  Tail (V)
======  ==========  ==========  ============  =========  =======  =======  =======  ========
tt      -9.03       0.55        16.4          0.32       5.01     3.17     0.503    0.397
slow    -17.53      0.54        32.7          0.67       2.23     3.44     0.602    0.208
fast    -6.47       0.67        9.7           0.21       8.38     2.87     0.380    0.610
======  ==========  ==========  ============  =========  =======  =======  =======  ========

The same runs give a standing output current at mid-supply of -0.09 uA
(tt), -0.18 uA (slow) and +0.01 uA (fast), which is the residual of the
bias loop.

4.5 Output common mode under mismatch
-------------------------------------

The mismatch figures come from ``signoff sim signoff/nunrc.toml cm_hold``
with 16 fixed-seed samples on the whole filter. The limit is 100 mV from
VDDA/2 for every op-amp output.

======  ==============  ======================================
Corner  Worst (mV)      Sigma per op-amp, A1 / A2 / A3 (mV)
======  ==============  ======================================
tt      38.3            13.2 / 19.3 / 16.0
slow    57.7            11.4 / 19.6 / 25.0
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

6. Upper output swing
=====================

The upper swing is limited by the folding source and the PMOS cascode in
series, so the output can rise to VDDA less both saturation voltages and
the margin that VBPC leaves on the folding source. The folding source's
saturation voltage is 0.27 V at ff, 125 C, and its size is tied to the VBP
diode of nunrc_bias. The old VBPC diode (4/1) left the folding source 0.38 V
above saturation at fast but only 0.19 V at slow, and the higher threshold
of the 0.2 um cascode would have brought the slow figure to 0.11 V. The
0.85/0.3 diode tracks the cascode and leaves 0.11 to 0.13 V at every corner.
The table gives the folding source's VSD less its saturation voltage from a
scratch operating point with inputs and outputs at VDDA/2.

===================  ======  =======  ===========
Corner               Before  After    VBPC after
===================  ======  =======  ===========
tt                   0.265   0.121    0.459 V
slow                 0.188   0.113    0.173 V
fast                 0.380   0.127    0.802 V
hot_res_high         0.255   0.131    0.358 V
cold_res_low         0.291   0.115    0.608 V
fast_hot_low_supply  0.354   0.122    0.450 V
slow_low_passives    0.188   0.113    0.173 V
fast_high_passives   0.380   0.127    0.802 V
===================  ======  =======  ===========

``signoff sim signoff/nunrc.toml opamp_swing`` holds both outputs at a
common level swept up from VDDA/2 with the inputs at VDDA/2, and gives the
level at which the differential gain has fallen 6 dB from its mid-supply
value. The swing before this change was measured with the same bench on
the circuits of commit 114ea96.

===================  ============  ============  ============
Corner               Before (V)    After (V)     After, below VDDA
===================  ============  ============  ============
tt                   1.247         1.294         0.506 V
slow                 1.168         1.164         0.456 V
fast                 1.274         1.421         0.559 V
fast_hot_low_supply  0.930         1.076         0.544 V
fast_high_passives   1.274         1.421         0.559 V
===================  ============  ============  ============

Because the gain at mid-supply is now 13 dB higher, the half-gain level is
a stricter test than before. At fast the gain falls below 36 dB from
1.28 V before and from 1.53 V after.

7. Common-mode runaway outside the bound
========================================

With every filter resistor scaled beyond the stable bound, the criterion
bench drives the common mode towards a rail. ``signoff sim
signoff/nunrc.toml criterion`` gives a distance of 0.343 V (tt), 0.306 V
(slow) and 0.402 V (fast) against the 0.25 V row. Its outside run still has
the 0.4 V differential input, and at fast A3's common mode runs down to
0.40 V while A2's stops at 1.38 V.

A scratch copy of the fast outside run with the source at its common mode
(rscale of the bench, 14 growth constants) sends A3's common mode up. It
stopped at 1.553 V before this change and at 1.617 V after, 0.363 V below
VDDA. There A3's cascodes are in the linear region (VSD 0.05 V) and the folding
sources still have 0.31 V against their 0.27 V saturation voltage. The output cannot come within 0.25 V of VDDA at
ff, 125 C while the folding source needs 0.27 V and the cascode about 0.1 V,
so the row needs folding sources (and the VBP diode) of lower saturation
voltage. Halving the output-branch current brought the tt figure only to
0.303 V and cost about 28 % of the unity-gain frequency (138 MHz at fast),
so it was not kept.

The folding sources were then widened to 600/3, and the criterion bench on
the extracted op-amp and bias block, with the outside run at the source
common mode, gives 0.158 V (tt), 0.125 V (slow) and 0.239 V (fast), so the
row is met (``doc/failure_upper_swing.rst``).

8. Extracted figures
====================

The figures below come from the whole run of ``signoff run
signoff/nunrc.toml`` with nunrc_ota and nunrc_bias extracted from their
drawing (capacitance only) and the 600/3 folding sources.

======  ========  =========  ============  ==========  =============
Corner  PM (deg)  UGF (MHz)  Loop dc (dB)  Margin      Rail (V)
======  ========  =========  ============  ==========  =============
tt      58.4      178        33.5          4.74        0.158
slow    56.8      191        34.6          2.18        0.125
fast    60.6      161        31.6          7.49        0.239
======  ========  =========  ============  ==========  =============

PM, UGF and loop dc are from the opamp_loop bench, margin and rail from the
criterion bench (criterion.margin and criterion.rail_ocm_v). The phase
margin at slow is 3 degrees below the 60-degree design target, because the
wider folding sources add about 35 fF to each drawn folding node (103 and
106 fF against the 65 fF the schematic was sized with).

9. Common-mode sensitivity
==========================

The output common-mode spread under mismatch is traced to its device groups
below, at tt and at slow, on the design before A3's common-mode path
(section 10). The figures come from
``make sensitivity`` (``python3 -m nunrc.sensitivity``, runs and table in
``build/sensitivity/``) at commit a8d5cc2, with nunrc_ota and nunrc_bias
extracted from their drawing (capacitance only) and nunrc_switch from its
schematic. The run took 40 minutes on two cores.

9.1 Method
----------

The gain matrix comes from ``benches/cm_gain.sp``. Every run starts in
power-down, releases PD at 2 us and INT_SHORT 1.9 us later, and averages
each output common mode from 15 to 16 us. The averages from 13 to 14 us
differ by less than 0.1 mV. A current of 0.15 uA is injected into both outputs of one op-amp,
or into the replica output ROUT, once with each sign, and the gain is the
mean of the two slopes. The run without injection gives the mean offset of
each output.

The current error of each device group comes from ``benches/cm_devices.sp``,
which holds 100 copies of each device at the operating point of the nominal
gain run (the bias lines and A2's inner nodes) and draws their mismatch
with two fixed seeds. The kit models mismatch of nfet_01v8 and pfet_01v8 as
a threshold shift that scales with the inverse root of the gate area, so one
device of nf fingers has the current sigma of the extracted fingers
together. The error amplifier's input offset is taken from 100 copies of
it, each held at the nominal EAOUT by an ideal loop that moves its ROUT
input.

Each group's error is turned into an equivalent current at its injection
site, in the units of the gain matrix, by the rules below. A group's share
of an output's sigma is that current times the gain from its site, and the
shares add in root sum of squares.

======================  ======  ==================================================
Group                   Site    Equivalent current
======================  ======  ==================================================
folding sources, sinks  op-amp  sigma of one device over root 2
tail                    op-amp  half the sigma of the tail
input pair              op-amp  tail gds times the pair's threshold sigma, over 2 root 2
cascodes                op-amp  threshold sigma times the gds of the device below, over root 2
folding sources, sinks  ROUT    sigma of one device times root 2
tail                    ROUT    sigma of the tail
input devices           ROUT    tail gds times the threshold sigma, over root 2
cascodes                ROUT    as for the op-amp, times 2
error amplifier         ROUT    input offset sigma over RLOAD
======================  ======  ==================================================

The input pair moves the output common mode only through the tail's drain
conductance, because the tail holds the sum of the pair currents. For the
same reason a PMOS cascode acts through the folding source's drain
conductance alone. All three op-amps are taken at A2's operating point.

The table leaves out the mismatch of the resistors (filter, divider and
RLOAD), of the mirrors and diodes that make the bias lines (XMBN, XMBP,
XMBNC, XMBPC, XMTRIM and the mirrors from IBIAS), whose errors reach the
replica and the op-amps alike, and every second-order term. A direct
fixed-seed mismatch run of the whole filter with the same power-down
release checks the totals.

9.2 Gain matrix
---------------

The table gives each output's common-mode shift per uA injected into both
outputs of the op-amp of its column, or into ROUT, and each output's offset
from VDDA/2 in the nominal run. The two signs agree within 0.6 mV/uA at tt.
At slow the gain from A2 to A3 differs by 7.8 mV/uA (10 %) between the two
signs, and every other entry by at most 2.0 mV/uA.

======  ======  ======  ======  ======  ======  =========
Corner  Output  A1      A2      A3      ROUT    Mean (mV)
======  ======  ======  ======  ======  ======  =========
tt      A1      35.2    10.7    23.5    -34.6   -4.4
        A2      10.6    66.4    17.4    -47.1   -6.0
        A3      20.1    -3.4    67.9    -42.2   -5.4
slow    A1      31.2    -4.2    19.5    -23.2   -9.4
        A2      -4.3    65.2    -7.9    -26.3   -10.8
        A3      22.6    -54.4   79.0    -23.7   -9.7
======  ======  ======  ======  ======  ======  =========

9.3 Shares of the sigma
-----------------------

The table gives each group's equivalent current and its sigma at each
output in mV. The last rows compare the root sum of squares with the sigma
and mean of 16 fixed-seed samples of the whole filter, run with the same
power-down release (``benches/sensitivity.toml``, seeds 1 to 16). With 16
samples each measured sigma is uncertain by about 18 %.

===========================  =======  =====  =====  =====  =========  =====  =====  =====
Group                        tt (uA)  A1     A2     A3     slow (uA)  A1     A2     A3
===========================  =======  =====  =====  =====  =========  =====  =====  =====
replica folding sources      0.368    12.7   17.3   15.5   0.411      9.5    10.8   9.7
replica sinks                0.133    4.6    6.3    5.6    0.151      3.5    4.0    3.6
replica tail                 0.202    7.0    9.5    8.5    0.226      5.2    5.9    5.3
replica input devices        0.005    0.2    0.2    0.2    0.009      0.2    0.2    0.2
replica cascodes             0.035    1.2    1.6    1.5    0.042      1.0    1.1    1.0
replica error amplifier      0.093    3.2    4.4    3.9    0.090      2.1    2.4    2.1
A1 folding sources           0.184    6.5    1.9    3.7    0.205      6.4    0.9    4.6
A1 sinks                     0.067    2.3    0.7    1.3    0.075      2.4    0.3    1.7
A1 tail                      0.112    3.9    1.2    2.3    0.125      3.9    0.5    2.8
A1 input pair                0.002    0.1    0.0    0.0    0.005      0.1    0.0    0.1
A1 cascodes                  0.017    0.6    0.2    0.4    0.021      0.6    0.1    0.5
A2 folding sources           0.184    2.0    12.2   0.6    0.205      0.9    13.4   11.2
A2 sinks                     0.067    0.7    4.4    0.2    0.075      0.3    4.9    4.1
A2 tail                      0.112    1.2    7.4    0.4    0.125      0.5    8.2    6.8
A2 input pair                0.002    0.0    0.2    0.0    0.005      0.0    0.3    0.3
A2 cascodes                  0.017    0.2    1.2    0.1    0.021      0.1    1.4    1.1
A3 folding sources           0.184    4.3    3.2    12.5   0.205      4.0    1.6    16.2
A3 sinks                     0.067    1.6    1.2    4.5    0.075      1.5    0.6    6.0
A3 tail                      0.112    2.6    1.9    7.6    0.125      2.4    1.0    9.9
A3 input pair                0.002    0.1    0.0    0.2    0.005      0.1    0.0    0.4
A3 cascodes                  0.017    0.4    0.3    1.2    0.021      0.4    0.2    1.6
total (root sum of squares)           18.5   26.4   24.9              14.9   21.3   27.6
replica and error amplifier           15.6   21.3   19.0              11.6   13.2   11.9
direct run, sigma                     23.3   31.5   34.7              18.6   24.4   39.2
direct run, mean                      -5.4   -6.9   -8.7              -9.8   -9.2   -12.5
===========================  =======  =====  =====  =====  =========  =====  =====  =====

The device figures behind the equivalent currents are listed below for tt
(slow in brackets), with the threshold sigma of the kit's model. The
replica's folding sources, sinks and cascodes are taken as the op-amp's.

================  ===============  ==================  ==================
Device            I (uA)           Current sigma (uA)  VT sigma (mV)
================  ===============  ==================  ==================
folding source    178.4 (167.2)    0.260 (0.290)       0.133 (0.132)
sink              56.7 (53.7)      0.094 (0.107)       0.089 (0.089)
tail              243.5 (227.4)    0.224 (0.250)       0.049 (0.049)
replica tail      243.5 (227.5)    0.202 (0.226)       0.044 (0.044)
================  ===============  ==================  ==================

The error amplifier's offset sigma is 3.24 mV at tt and 3.41 mV at slow,
against an RLOAD of 34.8 and 37.9 kOhm.

9.4 Reading
-----------

At tt the replica sets most of the spread, 15.6 to 21.3 mV of the 18.5 to
26.4 mV totals, because a current at ROUT moves every output by 35 to
47 mV/uA. At slow that gain falls to 23 to 26 mV/uA, and A3 is set by its
own folding sources (16.2 mV) and by A2's through the gain of -54 mV/uA
from A2 to A3, which shows A3's missing local hold, since its output common
mode reaches a resistor only through R4 into A2's virtual ground. In the
replica and in every op-amp the folding sources lead, followed by the tail
and the sinks. A folding source turns its 0.13 mV threshold sigma into
0.15 % of its current at a gm/I of 11 /V, so the lever is the current
mismatch of the folding sources and tails, in the replica first and in A2
and A3 at slow, where A3 also needs a local hold. The linear sum gives 64
to 76 % of the measured variance of A1 and A2 but half of A3's, whose gain
from A2 already changes by 10 % between the two signs at slow. The means
follow the replica's output level. TAP lies 2.8 mV (tt) and 7.0 mV (slow)
below VDDA/2, and the error amplifier's own offset puts ROUT a further 2.5
and 5.2 mV lower, which is worth 2.5 to 3.6 mV at the outputs, so the
op-amps' different DC loads move the means little.

10. Common-mode path of A3
==========================

A3 is the only op-amp without a resistor from its output to its own input,
so its output common mode was held only through A2, and the loop of A2 and
A3, with two negative Gmc, was a positive common-mode loop. Four RC of 8 RU
(res_high_po, 593.6 um) now join each A3 output to both A3 inputs in the
filter top. Their currents cancel at each virtual ground in differential
mode, so A3 stays an integrator, and in common mode they hold A3's output
through its own Gmc. RC is no lower, because the criterion must keep a
bound at every corner for the outside-bound run. With the path the bound
exists while ``|Gmc|/Goc`` exceeds 2.92 (1.93 without it), and the op-amp
measures 16.6 to 48.9.

The criterion bench on the circuits of commit a78336f (``signoff sim
signoff/nunrc.toml criterion``, core extracted) gives the figures below, against 4.74, 2.18
and 7.49 for the margin before the change.

=============================================  =======  =======  =======
Figure                                         tt       slow     fast
=============================================  =======  =======  =======
largest stable R (kOhm)                        400.6    196.7    598.4
margin                                         11.44    5.16     18.6
outside run, resistors scaled by               29.3     13.4     47.0
growth time constant (us)                      21.9     11.5     31.1
common mode outside the bound (V from rail)    0.161    0.118    0.222
=============================================  =======  =======  =======

The path loads each A3 output with 4 RU more, which lowers the passband
edge by about 1.3 %. C1, CA and CB were made 1 % smaller to centre the edge
over the corner cube.

11. Common-mode decay references
================================

The cm_hold bench draws 0.1 uA more from each A3 output once the filter has
settled after a power-down release, and fits the decay of each output's
common mode (``nunrc/decay.py``). The slowest common-mode time constant
scales as 1/(1 - L) with the common-mode loop gain L, which is the inverse
of the criterion margin, so a sample's time constant gives its margin from
the nominal run's time constant and margin. The references below are in
``nunrc/post.py``. Both come from ``signoff sim`` runs on the circuits of
commit a78336f with the core extracted, the time constants from the
nominal cm_hold runs and the margins from the criterion runs of section 10.

======  ============================  ================
Corner  Slowest time constant (us)    Criterion margin
======  ============================  ================
tt      0.4646                        11.44
slow    0.7296                        5.162
======  ============================  ================

The row cm_decay_reference holds each nominal run's time constant within
10 % of its reference, so a design change that moves it also fails until
the references are measured again. With A3's path the slowest mode is no
longer one loop, and a nodal model shows the estimate reading up to 19 %
low at very large ``|Gmc|``, which errs on the safe side.

Where the loop gain is small the estimate is coarse, because the sample's
time constant then differs little from the open one. At tt (loop gain
0.09) a run whose first settle check came at 6 us in place of 10 us fitted
a 10 % shorter time constant and an estimate of the cap of 100 in place of
11, and at slow its A2 response no longer fitted within 2 %. The bench
therefore keeps its first check at 10 us, as in the reference runs.
