================================
nunrc_bias bias loop block notes
================================

1. Design
=========

nunrc_bias makes the four bias lines of the three op-amps from the 10 uA
IBIAS and holds their outputs at mid-supply with one self-feedback loop.

IBIAS is sunk by an NMOS diode. NMOS mirrors of it feed a PMOS mirror, the
VBPC diode, the fixed part of the VBP diode and the split tail of the error
amplifier. The PMOS mirror drives 250 uA into the VBN diode, which is a copy
of one op-amp tail, and 20 uA into the VBNC diode. The 250 uA is chosen for
start-up, because the VBN line carries about 120 pF of tail and sink gates
and must settle within a few hundred nanoseconds of PD falling.

The replica is one op-amp half written out as transistors (one input device,
half a tail, one folding source, both cascodes and one sink). Its input sits
at the mid-supply divider tap, and one RU (res_high_po, 0.69 um wide,
L = 73 um) loads its output back to the same tap, so the tap carries no
current at balance. The error amplifier compares the replica output with the
tap and drives the gate of a degenerated NMOS that trims the current of the
VBP diode. The fixed part of that diode current is 37 uA at tt, about four fifths
of what the folding sources need, and the trim supplies the rest (9 uA at
tt, 6 uA at slow, 12 uA at fast). Because the trim only adds current, the
fixed part must stay below the need at every corner.

Controlling only the trim keeps the gain from the error-amplifier output to
the replica output near 2.5 instead of the 50 or more that a direct drive of
VBP would give. The error amplifier has a split tail with a resistor between
the sources, which sets its Gm near 45 uA/V while the full 40 uA of tail
current remains for slewing. The dominant pole is a 1.8 pF MIM capacitor on
its output, and XRISO (about 2.4 kOhm) separates that node from the trim
gate so that the loop can be probed there.

In power-down the PMOS gate lines go to VDDA, the NMOS gate lines and the
divider tap go to VSSA, both ends of the divider open, and the IBIAS diode
loses its gate connection. No DC path remains.

2. Pins
=======

The pin order below is fixed, because the filter top instantiates it.

=====  =========  ==================================================
Pin    Direction  Description
=====  =========  ==================================================
IBIAS  input      10 uA sunk, at one NMOS diode VGS
PD     input      power-down, active high
PDB    output     inverted PD for the op-amp clamps and switches
VBN    output     NMOS tail and sink gates
VBNC   output     NMOS cascode gates
VBP    output     PMOS folding-source gates, trimmed by the loop
VBPC   output     PMOS cascode gates
VDDA   supply     1.62 to 1.98 V
VSSA   supply     ground
=====  =========  ==================================================

3. Devices
==========

The main devices and their currents at tt, 1.8 V, 27 C are listed below.
Power-down clamps are minimum devices (1/0.15) except XMOFFBN (2/0.15),
which discharges the large VBN line.

====================  ====  ===========  ==  ========  ====================================
Device                Type  W/L (um)     nf  I (uA)    Reason for size
====================  ====  ===========  ==  ========  ====================================
XMREF                 nfet  4/2          1   10        unit mirror device
XMNPMIR               nfet  20/2         5   50        five units into the PMOS mirror
XMNFIX                nfet  14/2         2   37        fixed part of the VBP diode
XMNCP                 nfet  8/2          2   20        VBPC diode current
XMEATP, XMEATN        nfet  8/2          2   18        error-amplifier half tails
XMPMIR                pfet  40/1         2   50        folding-source current density
XMPBN                 pfet  200/1        10  247       charges the VBN line at start-up
XMPBNC                pfet  16/1         2   20        VBNC diode current
XMBN                  nfet  1250/4       50  247       copy of one op-amp tail
XMBNC                 nfet  3/2          1   20        VBNC 0.90 V at tt
XMBPC                 pfet  4/1          1   20        VBPC 0.43 V at tt
XMBP                  pfet  40/1         2   46        one quarter of a folding source
XMTRIM                nfet  10/1         1   9         gm set by its 50 kOhm degeneration
XMRIN                 nfet  1000/0.15    50  121       op-amp input device
XMRTAIL               nfet  625/4        25  121       half an op-amp tail
XMRFOLD               pfet  160/1        8   180       op-amp folding source
XMRCASP               pfet  40/0.15      4   59        op-amp PMOS cascode
XMRCASN               nfet  20/0.5       2   59        op-amp NMOS cascode
XMRSINK               nfet  165/1        6   59        op-amp sink
XMEAP, XMEAN          nfet  20/1         2   18        weak inversion at 0.81 V inputs
XMEALD, XMEALO        pfet  16/2         2   18        mirror load
XMDIVP, XMDIVN        both  4/0.15, 2/0.15  1  9       divider switches
XMINVP, XMINVN        both  2/0.15, 1/0.15  1  0       PD inverter
====================  ====  ===========  ==  ========  ====================================

The passive parts are res_high_po 0.69 um wide and cap_mim_m3_1.

=========================  =================  ==================================
Part                       Value at tt        Use
=========================  =================  ==================================
XRLOAD                     L = 73 um, 34.9 k  replica load to the tap (RU)
XRDIVH, XRDIVL             L = 210 um, 100 k  mid-supply divider
XRTRIM                     L = 105 um, 50 k   trim degeneration
XREDEG                     L = 84 um, 40 k    error-amplifier degeneration
XRISO                      L = 4 um, 2.4 k    loop probe point
XCCOMP                     30 x 30 um, 1.8 p  dominant pole
XCTAPH, XCTAPL             20 x 20 um, 0.8 p  tap decoupling
=========================  =================  ==================================

4. Measured figures
===================

The loop figures come from ``signoff sim signoff/nunrc.toml bias_loop`` on
the schematic, with three op-amps as inverting unity-gain stages on the
bias lines. The loop is broken between the error-amplifier output and the
trim gate by voltage and current injection.

======  ========  ========  ============  ====================
Corner  PM (deg)  UGF (MHz) Loop dc (dB)  Replica offset (mV)
======  ========  ========  ============  ====================
tt      63.6      3.81      39.5          -7.6
slow    65.2      1.62      31.9          -7.2
fast    58.3      4.17      39.7          -6.9
======  ========  ========  ============  ====================

Start-up was taken from a scratch transient of the same circuit with PD
falling in 1 ns. Times are from PD falling to the last exit from a band
around the final value: 10 mV for the replica output, and 5 % for the tail,
folding and sink currents of one op-amp. Supply current is that of the
bias block and three op-amps at the end of the run, and power-down current
is the average with PD held high.

======  ===============  ===============  ==============  ===========
Corner  Replica (us)     Currents (us)    Supply (mA)     PD (uA)
======  ===============  ===============  ==============  ===========
tt      0.60             0.37             1.69            0.001
slow    1.03             0.45             1.57            not run
fast    0.49             0.35             1.80            0.92
======  ===============  ===============  ==============  ===========

The replica output settles to within about 7 mV of the tap, not to it,
because the error-amplifier gain is modest. That residual leaves each
op-amp with about -0.3 to -0.5 uA of standing output current at mid-supply.
