================================
nunrc_bias bias loop block notes
================================

1. Design
=========

nunrc_bias makes the four bias lines of the three op-amps from the 10 uA
IBIAS and holds their outputs at mid-supply with one self-feedback loop.

IBIAS is sunk by an NMOS diode. NMOS mirrors of it feed a PMOS mirror, the
VBPC diode and the fixed part of the VBP diode. The PMOS mirror drives
250 uA into the VBN diode, which is a copy of one op-amp tail, and 20 uA
into the VBNC diode. VBN also sets the split tail of the error amplifier. The 250 uA is chosen for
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
well above the loop crossover. The fixed part of the diode current is about
four fifths of the need, and the trim supplies the rest (63 uA at tt, 47 uA at slow,
80 uA at fast). Because the trim only adds current, the fixed part must
stay below the need at every corner. VBP falls to 0.25 V at slow, so the
trim degeneration is only 3.0 kOhm and the trim device is wide. Note that
the trim then has 94 mV of drain voltage at slow against a saturation
voltage of 67 mV.

The error amplifier has a split tail with a 40 kOhm resistor between the
sources, which sets its Gm and so the loop gain, while the full 40 uA of
tail current remains for slewing. The half tails are mirrored from VBN
rather than from the IBIAS diode. VBN carries about a sixth of the current
density of NREF, so the half tails have a saturation voltage near 0.09 V and
stay saturated at 1.62 V (0.13 V of drain voltage at slow). A half tail in
triode would conduct in parallel with the degeneration resistor and raise
the loop gain at low supply. The pair bodies are
tied to their sources, which lowers VGS and lifts EAP and EAN. Each pair
device therefore needs its own p-well over deep n-well, like the replica
input pair.

The dominant pole is a 3.9 pF MIM capacitor on the error-amplifier output,
with XRZERO (about 4.3 kOhm) in series. The zero near 10 MHz returns phase
at the crossover, where the pole of the VBP line comes close at the fast
corner. XRISO (about 2.4 kOhm) separates EAOUT from the trim gate so that
the loop can be probed there. The capacitor is kept small because the loop
must settle after PD falls, and its crossover at slow (2.5 MHz) sets the
start-up time there.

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
XMPMIR                  pfet  40/1               2   50        PMOS mirror input
XMPBN                   pfet  200/1              10  247       charges the VBN line at start-up
XMPBNC                  pfet  16/1               2   20        VBNC diode current
XMBN                    nfet  1250/4             50  247       copy of one op-amp tail
XMBNC                   nfet  3/2                1   20        VBNC 0.90 V at tt
XMBPC                   pfet  0.85/0.3           1   20        tracks the PMOS cascodes
XMBP                    pfet  1200/3             80  365       two folding sources, VBP pole
XMTRIM                  nfet  80/1               8   63        saturated at VBP = 0.25 V
XMRIN, XMRIN2           nfet  1008/0.15          48  122       op-amp input devices, body to source
XMRTAIL                 nfet  1250/4             50  243       op-amp tail
XMRFOLD, XMRFOLD2       pfet  600/3              40  181       op-amp folding sources
XMRCASP, XMRCASP2       pfet  40/0.15            4   59        op-amp PMOS cascodes
XMRCASN, XMRCASN2       nfet  20/0.5             2   59        op-amp NMOS cascodes
XMRSINK, XMRSINK2       nfet  300/4              12  59        op-amp sinks
XMEATP, XMEATN          nfet  100/4              4   19        half tails from VBN, saturated
XMEAP, XMEAN            nfet  40/1               4   19        weak inversion, body to source
XMEALD, XMEALO          pfet  72/3               6   19        mirror load, area for matching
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
XREDEG                     L = 84 um, 40 k     error-amplifier degeneration
XRZERO                     L = 8 um, 4.3 k     compensation zero
XRISO                      L = 4 um, 2.4 k     loop probe point
XCCOMP                     44 x 44 um, 3.9 p   dominant pole
XCTAPH, XCTAPL             20 x 20 um, 0.8 p   tap decoupling
=========================  ==================  ==================================

4. Measured figures
===================

The loop figures come from ``signoff sim signoff/nunrc.toml bias_loop`` on
the schematic, with three op-amps as inverting unity-gain stages on the
bias lines, at each corner and with ``--at vdd=1.62``. The loop is broken
between the error-amplifier output and the trim gate by voltage and current
injection. The slow corner is already at 1.62 V.

============  ========  =========  ============  ====================
Corner        PM (deg)  UGF (MHz)  Loop dc (dB)  Replica offset (mV)
============  ========  =========  ============  ====================
tt            78.9      6.27       51.3          -2.6
tt, 1.62 V    87.4      4.67       50.0          -4.4
slow          92.9      2.50       46.7          -5.5
fast          59.7      7.61       51.8          +0.3
fast, 1.62 V  69.0      6.35       50.9          -3.4
============  ========  =========  ============  ====================

The crossings of ``benches/crossings.toml`` give the figures below, from
``signoff sim benches/crossings.toml bias_loop --corner NAME``.

===================  ========  =========
Crossing             PM (deg)  UGF (MHz)
===================  ========  =========
hot_res_high         91.9      4.14
cold_res_low         66.7      8.17
fast_hot_low_supply  69.0      6.35
slow_low_passives    86.1      3.54
fast_high_passives   76.4      5.89
===================  ========  =========

A scratch copy of the bench that also reads the loop gain where the phase
reaches -180 degrees gives a gain margin of at least 13 dB, the lowest at
slow. Note that a phase margin above 90 degrees is normal here, because the
zero of XRZERO lies near the crossover at the slow corners.

Start-up and current come from the wake, supply and powerdown testbenches
on the whole filter. Bias start runs from PD falling to the last exit of
the replica output from a 10 mV band around its final value, and supply
start to the macro's VDDA current within 5 % of its final value. Settle is
the wake-up time of the whole filter to 1 % differential and 20 mV common
mode.

======  ===============  =================  ===========  ===========  =======
Corner  Bias start (us)  Supply start (us)  Settle (us)  Supply (mA)  PD (uA)
======  ===============  =================  ===========  ===========  =======
tt      0.88             0.51               3.86         2.17         0.074
slow    0.98             0.68               4.30         2.06         0.064
fast    0.83             0.44               3.55         2.26         2.47
======  ===============  =================  ===========  ===========  =======

The replica output settles up to 5.5 mV below the tap, because EAOUT sits
above EAMIR and the error-amplifier gain is modest. The criterion
testbench gives a hold error of 6.2 mV at tt, 11.4 mV at slow and 1.6 mV at
fast for its inside-bound transient.

5. Mismatch
===========

The output common mode of each op-amp under mismatch is judged by the rows
cm_mismatch_a1 to cm_mismatch_a3 (the mean plus and minus three sigma of 32
fixed-seed samples of cm_hold at tt and slow, within 100 mV). The kit
models mismatch as a threshold shift of sigma A_VT / sqrt(W L), with A_VT
of 3.356 mV um (nfet_01v8) and 5.856 mV um (pfet_01v8). Resistor mismatch
moves the output common mode by about 1 mV sigma and is neglected below.

The sources were ranked with a scratch operating-point run of the cm_hold
circuit at tt, in which the threshold of one device at a time was moved by
its sigma. The figures are the shift of A2's output common mode (mV), the
worst of the three, and the root sum of squares of each group. The first
column is the design with 8/2 half tails from NREF, 80 kOhm degeneration
and 48/2 loads.

=================================  =============  ===========
Devices                            NREF tails     Present
=================================  =============  ===========
XMEATP, XMEATN (each)              10.7 to 12.3   3.0
XMEALD, XMEALO (each)              10.3 to 11.4   5.0
XMRFOLD, XMRFOLD2 (each)           12.8           12.8
XMRTAIL                            9.4            9.4
XMRSINK, XMRSINK2 (each)           4.4            4.4
A2 XMFOLDP, XMFOLDN (each)         9.2            9.2
A2 XMTAIL                          6.7            6.7
A2 XMSINKP, XMSINKN (each)         3.2            3.2
bias block less the replica        22.6           8.5
replica devices                    21.3           21.4
all devices                        34.9           28.0
=================================  =============  ===========

The split-tail error amplifier passes the whole mismatch of its half tails
and of its mirror load to its output, and the heavy degeneration then
refers it to the input as a large offset. The replica load copies that
offset as a current into every op-amp. Half tails from VBN (larger and at
lower current density) and a lower degeneration resistor with a larger
capacitor remove most of it. The remaining spread comes from the replica
folding sources and tail and from each op-amp's own folding sources.

The same scratch circuit run over seeds 1 to 200 reproduces the 32 samples
of cm_hold exactly and gives the sigma below (mV, output common mode minus
VDDA/2).

======  =============  =============  =============
Corner  A1             A2             A3
======  =============  =============  =============
tt      20.0           28.8           26.2
slow    16.6           24.5           32.2
======  =============  =============  =============

The 32 samples of ``signoff sim signoff/nunrc.toml cm_hold --samples 32``
give the spreads below (mean less and plus three sigma, mV). A2 at tt
misses the row, and A3 at slow would miss it on the 200-seed sigma.

======  ==================  ==================  ==================
Corner  A1                  A2                  A3
======  ==================  ==================  ==================
tt      -66.2 to 52.6       **-107.2** to 85.3  -79.5 to 55.6
slow    -56.0 to 36.0       -92.6 to 65.7       -83.0 to 59.4
======  ==================  ==================  ==================

A scratch copy with every folding source (XMFOLDP, XMFOLDN, XMRFOLD,
XMRFOLD2) at 336/4.2 and XMBP at 672/4.2, twice the area at the same W/L,
lowers the 200-seed sigma of A2 at tt to 23.9 mV and of A3 at slow to
26.0 mV. The larger gates slow the VBP line, and the bias loop then keeps
only 45.3 degrees at fast. With XCCOMP at 5 pF and XRZERO at L = 10 um it
keeps 58.8 degrees, but the wake start-up at slow grows to 1.53 us.

6. Extracted figures
====================

The tables of sections 4 and 5 were taken on the schematic with the 240/3
folding sources. The folding sources, their replicas and the VBP diode were
then widened to 600/3 and 1200/3 (``doc/failure_upper_swing.rst``), and the
block was drawn. The figures below come from the clean-clone CI run of
commit f46f8ff (``signoff run signoff/nunrc.toml``), with nunrc_ota and
nunrc_bias extracted.

================================  =======  =======  =======
Figure                            tt       slow     fast
================================  =======  =======  =======
bias_loop.pm_deg                  71.1     87.5     56.2
bias_loop.pm_deg at 1.62 V        78.0     87.5     62.6
wake.bias_start_us                0.95     1.33     0.89
cm_hold.ocm2_mv, mean less 3 s    -105.9   -89.7    n/a
cm_hold.ocm3_mv, mean less 3 s    -98.6    -118.9   n/a
================================  =======  =======  =======

Mismatch is sampled at tt and slow only. A2 at tt and A3 at slow miss their
rows, which stand in ``signoff/pending``.
