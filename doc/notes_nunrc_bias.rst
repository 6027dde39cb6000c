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
start-up, because the VBN line carries the tail and sink gates of three
op-amps and the replica and must settle within a few hundred nanoseconds of
PD falling.

The replica is one op-amp written out as transistors, with both halves
joined at ROUT (two input devices, one tail, two folding sources, two
cascode pairs and two sinks). Using two halves halves the share of the
replica in the output current mismatch of every op-amp, because that share
is common to all three. Its inputs sit at the mid-supply divider tap, and
one RU (res_high_po, 0.69 um wide, L = 73 um) loads ROUT back to the same
tap, so the tap carries no current at balance. Keeping the load at one RU
rather than RU/2 halves the current that an error-amplifier offset leaves
in every op-amp.

The error amplifier compares ROUT with the tap and drives the gate of a
degenerated NMOS that trims the current of the VBP diode. The diode is as
large as two folding sources and carries their current, which keeps the
pole of the VBP line, which carries the gates of eight folding sources,
well above the loop crossover. The fixed part of the diode current is about four fifths
of the need, and the trim supplies the rest (68 uA at tt, 52 uA at slow,
84 uA at fast). Because the trim only adds current, the fixed part must
stay below the need at every corner. VBP falls to 0.25 V at slow, so the
trim degeneration is only 3.0 kOhm and the trim device is wide. Note that
the trim drain then sits only 7 mV above its saturation voltage at slow.

The error amplifier has a split tail with a resistor between the sources,
which sets its Gm and so the loop gain, while the full 40 uA of tail current
remains for slewing. The dominant pole is a 3.2 pF MIM capacitor on its
output, and XRISO (about 2.4 kOhm) separates that node from the trim gate so
that the loop can be probed there. The capacitor is kept this small because
EAOUT must slew from VSSA to the trim threshold after PD falls, and that
ramp sets the start-up time.

During start-up the PMOS folding sources turn on before the trim and the
sinks have settled, so every op-amp output and the replica output run up to
VDDA for about 0.3 us after PD falls (seen in the wake and criterion
transients at tt). The integrating capacitors are still shorted then and
READY is low, so the excursion reaches neither the filter state nor a valid
conversion.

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

======================  ====  =================  ==  ========  ====================================
Device                  Type  W/L (um)           nf  I (uA)    Reason for size
======================  ====  =================  ==  ========  ====================================
XMREF                   nfet  4/2                1   10        unit mirror device
XMNPMIR                 nfet  20/2               5   50        five units into the PMOS mirror
XMNFIX                  nfet  112/2              16  297       fixed part of the VBP diode
XMNCP                   nfet  8/2                2   20        VBPC diode current
XMEATP, XMEATN          nfet  8/2                2   18        error-amplifier half tails
XMPMIR                  pfet  40/1               2   50        PMOS mirror input
XMPBN                   pfet  200/1              10  247       charges the VBN line at start-up
XMPBNC                  pfet  16/1               2   20        VBNC diode current
XMBN                    nfet  1250/4             50  247       copy of one op-amp tail
XMBNC                   nfet  3/2                1   20        VBNC 0.90 V at tt
XMBPC                   pfet  4/1                1   20        VBPC 0.43 V at tt
XMBP                    pfet  480/3              16  365       two folding sources, VBP pole
XMTRIM                  nfet  80/1               8   68        saturated at VBP = 0.25 V
XMRIN, XMRIN2           nfet  1000/0.15          50  122       op-amp input devices, body to source
XMRTAIL                 nfet  1250/4             50  243       op-amp tail
XMRFOLD, XMRFOLD2       pfet  240/3              8   181       op-amp folding sources
XMRCASP, XMRCASP2       pfet  40/0.15            4   59        op-amp PMOS cascodes
XMRCASN, XMRCASN2       nfet  20/0.5             2   59        op-amp NMOS cascodes
XMRSINK, XMRSINK2       nfet  312/4              12  59        op-amp sinks
XMEAP, XMEAN            nfet  20/1               2   18        weak inversion at 0.81 V inputs
XMEALD, XMEALO          pfet  48/2               4   18        mirror load, lifts EAMIR
XMDIVP, XMDIVN          both  16/0.15, 2/0.15    1   9         divider switches
XMINVP, XMINVN          both  2/0.15, 1/0.15     1   0         PD inverter
======================  ====  =================  ==  ========  ====================================

The passive parts are res_high_po 0.69 um wide and cap_mim_m3_1.

=========================  ==================  ==================================
Part                       Value at tt         Use
=========================  ==================  ==================================
XRLOAD                     L = 73 um, 34.9 k   replica load to the tap (RU)
XRDIVH, XRDIVL             L = 210 um, 100 k   mid-supply divider
XRTRIM                     L = 5.25 um, 3.0 k  trim degeneration
XREDEG                     L = 168 um, 80 k    error-amplifier degeneration
XRISO                      L = 4 um, 2.4 k     loop probe point
XCCOMP                     40 x 40 um, 3.2 p   dominant pole
XCTAPH, XCTAPL             20 x 20 um, 0.8 p   tap decoupling
=========================  ==================  ==================================

4. Measured figures
===================

The loop figures come from ``signoff sim signoff/nunrc.toml bias_loop`` on
the schematic, with three op-amps as inverting unity-gain stages on the
bias lines. The loop is broken between the error-amplifier output and the
trim gate by voltage and current injection.

======  ========  =========  ============  ====================
Corner  PM (deg)  UGF (MHz)  Loop dc (dB)  Replica offset (mV)
======  ========  =========  ============  ====================
tt      63.8      5.09       48.6          -3.6
slow    77.5      4.47       47.5          -4.9
fast    55.3      4.83       48.7          -0.1
======  ========  =========  ============  ====================

Start-up was taken from a scratch transient of the same circuit with PD
falling in 1 ns. The time runs from PD falling to the last exit of the
replica output from a 10 mV band around its final value. Supply current is
that of the bias block and three op-amps at the end of the run, and
power-down current is the average with PD held high. The wake testbench on
the whole filter gives 0.89 us (tt) and 1.25 us (slow) for the same start-up.

======  ============  ===========  ===========
Corner  Replica (us)  Supply (mA)  PD (uA)
======  ============  ===========  ===========
tt      0.87          2.19         0.002
slow    1.19          2.08         0.0004
fast    0.68          2.28         2.32
======  ============  ===========  ===========

The replica output settles 0.1 to 4.9 mV below the tap, because EAOUT sits
above EAMIR by up to 0.5 V at slow and the error-amplifier gain is modest.
That residual leaves each op-amp with at most 0.19 uA of standing output
current at mid-supply.

5. Mismatch
===========

A scratch Monte Carlo of one op-amp with nunrc_bias (40 seeds, outputs held
at VDDA/2) was used to rank the sources of output current imbalance. At
slow, before the replica was doubled, the replica folding source, the
replica half tail and the error-amplifier mirror load were each comparable
to the op-amp's own folding sources. The load enters through its offset,
which moves ROUT away from the tap and leaves that voltage across XRLOAD as
a current that every op-amp copies. The present circuit gives a sigma of
0.35 uA per op-amp at tt and at slow in the same run.
