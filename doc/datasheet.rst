===============================================================
NUNRC third-order 1 MHz Chebyshev low-pass filter, SKY130 1.8 V
===============================================================

1. Description
==============

NUNRC is a hard macro for a sensor-interface chip. It is a third-order,
0.5 dB-ripple Chebyshev, fully differential active-RC low-pass filter with
a 1 MHz passband edge, placed ahead of the ADC and powered down between
conversion bursts. It is built from the SKY130 devices nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 and runs from 1.62 to 1.98 V over
-40 to 125 C. Every figure is untrimmed.

A lossy integrator (A1) sets the real pole, and a fully differential
Tow-Thomas biquad (A2 lossy integrator, A3 integrator, crossed feedback
from A3 to A2) sets the complex pair. The three op-amps are NMOS-input
folded cascodes without common-mode feedback. Each op-amp's negative
common-mode transconductance Gmc holds its output common mode through the
filter's own resistors, and the resistor level is bounded by the
common-mode loop-gain criterion of Stability Analysis of Fully Differential
Active-RC Filters (title in translation, section 2). One self-feedback bias
loop, a replica half-circuit driving a differential-pair error amplifier,
sets the PMOS folding current of all three op-amps and holds their outputs
at mid-supply. A3, the only op-amp without a resistor from its output to
its own input, has four resistors RC from each output to both of its
inputs. Their currents cancel at each virtual ground in differential mode,
and in common mode they hold A3's output through its own Gmc. Transmission
gates short the integrating capacitors after a power-down release until the
wake sequencer releases them. The BW pin halves the edge to 0.5 MHz by
joining an added capacitor beside each integrating capacitor (section 6.3).

.. code-block:: text

                 RS 1k/side                                              ADC load
     INP ───/\/\───┐   ┌─────────┐     ┌─────────┐     ┌─────────┐     2 pF/side
                   ├──▶│ A1      │────▶│ A2      │────▶│ A3      │──┬──▶ OUTP/OUTN
     INN ───/\/\───┘   │ lossy   │     │ lossy   │◀────┤ integr. │  │
                       │ integr. │     │ integr. │ R4 crossed      │◀─┘
                       └────┬────┘     └────┬────┘     └────┬────┘
                            │   INT_SHORT: switches across C1, CA, CB
                       ─────┴──────────────┴───────────────┴────  bias lines
     IBIAS 10 uA ───▶ ┌──────────────────────────────────────────┐ ◀── PD
                      │ replica half-circuit, error amplifier,   │
                      │ mid-supply divider, mirrors, PD switches │
                      └──────────────────────────────────────────┘
     CLK, PD, COUNT[4:0] ───▶ nunrc_wake (SystemVerilog) ───▶ INT_SHORT, READY

The filter values are listed below. RU is a res_high_po of 0.69 um width,
and the capacitors are single cap_mim_m3_1 rectangles.

=====  ================================  ======================
Stage  Element                           Nominal value
=====  ================================  ======================
A1     RIN (plus the 1 kOhm source), RF  RU = 35.0 kOhm at tt
A1     C1                                60 x 59.28 um, 7.11 pF
A1     C1X, with BW high                 60 x 60.81 um, 7.30 pF
A2     R1, R4 (crossed from A3)          RU
A2     RQ                                1.706 RU
A2     CA                                46 x 45.23 um, 4.16 pF
A2     CAX, with BW high                 46 x 48.22 um, 4.44 pF
A3     R3                                RU
A3     RC, four, output to both inputs   8 RU
A3     CB                                46 x 45.23 um, 4.16 pF
A3     CBX, with BW high                 46 x 44.59 um, 4.10 pF
=====  ================================  ======================

2. Pins
=======

The drawn macro's pins are listed below, with the metal and edge of each
in its LEF abstract. The digital pins are 1.8 V CMOS on VDDA.

============  =========  =====  =====================  ==========================================
Pin           Direction  Metal  Place                  Description
============  =========  =====  =====================  ==========================================
VDDA          power      m4     four vertical stripes  1.62 to 1.98 V
VSSA          ground     m4     four vertical stripes  ground
INP, INN      input      m2     left edge              common mode VDDA/2, from 1 kOhm per side
OUTP, OUTN    output     m2     right edge             into the ADC's sampling network, 2 pF per side
IBIAS         input      m3     bottom edge            10 uA sunk by the macro from a PMOS mirror
PD            input      m3     bottom edge            power-down, active high, asynchronous
INT_SHORT     input      m3     bottom edge            integrator short, from the sequencer
BW            input      m3     bottom edge            bandwidth, low for 1 MHz and high for 0.5 MHz
============  =========  =====  =====================  ==========================================

The sequencer, nunrc_wake, is a separate block from the stock flow
(section 11), 46.53 x 46.53 um as routed. Its pins are listed below.

============  =========  ===================================================
Pin           Direction  Description
============  =========  ===================================================
CLK           input      sequencer clock, 10 MHz nominal
PD            input      power-down, shared with the macro
COUNT[4:0]    input      clock cycles of integrator short after PD falls
INT_SHORT     output     to the macro's INT_SHORT
READY         output     high once the integrators are released
============  =========  ===================================================

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below. The corners
named in the tables are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C,
resistors and capacitors high) and fast (ff, 1.98 V, 125 C, resistors and
capacitors low).

=====================  ==========================  ==========================
Condition              Range                       Note
=====================  ==========================  ==========================
VDDA                   1.62 to 1.98 V
Temperature            -40 to 125 C                junction
Input common mode      VDDA/2
Source resistance      1 kOhm per side             part of the first resistor
Load                   2 pF per side behind a      ADC sampling capacitor
                       closed CMOS switch (NMOS
                       10 um, PMOS 20 um, L 0.15
                       um, gates at the rails)
IBIAS                  10 uA                       from the bench supply
CLK                    10 MHz                      see section 13 for others
COUNT                  13 to 26 at 10 MHz          see section 13
=====================  ==========================  ==========================

4. Electrical characteristics
=============================

4.1 Specification table
-----------------------

The table below gives every row of the specification and every project
row, with its value at each corner, from one whole sign-off run. Rows with
mismatch samples give the range of their samples or, for a 3-sigma row,
the mean less and plus three sigma. Rows ending in _bw1 are taken with BW
high. "macro extracted" means that the whole drawn macro (op-amps, bias
block, switch cells, filter resistors and capacitors and the wiring
between them) is simulated from its flat extraction (capacitance only),
while the sequencer's kit cells are simulated from their netlists with
junction areas and estimated wire loads. "cells extracted" marks the
benches of one op-amp or the bias block, which take that cell's own
extraction, the op-amp loops with the macro's extracted wiring lumped on
their nets (section 12). "model vs. macro extracted" compares the
Verilog-A model with the extracted macro.

.. begin generated specification table

The table was written by nunrc/datasheet_table.py from the CI run of commit 7de0e5f.
Its rows output_noise and output_noise_bw1 were then replaced by hand with the
figures of the noise bench run alone on commit 2b24261 on 2026-12-25
(``signoff sim signoff/nunrc.toml noise --corner tt,slow,fast``, macro extracted).

==============================  =============  ======  ===============  ===============  ======  =======  =========================
Row                             Limit          Unit    tt               slow             fast    Status   Source
==============================  =============  ======  ===============  ===============  ======  =======  =========================
passband_edge                   0.7 to 1.35    MHz     0.971            0.8003           1.181   met      macro extracted
passband_ripple                 <= 0.9         dB      0.6501           0.6169           0.6886  met      macro extracted
thd                             <= -50         dB      -85.97           -68.61           -83.29  met      macro extracted
cm_stability_margin             >= 1.5                 11.44            5.162            18.6    met      macro extracted
wakeup_time                     <= 6           us      3.93             4.37             3.611   met      macro extracted
supply_current                  <= 3.5         mA      2.173                                     met      macro extracted
powerdown_current               <= 2           uA      0.08185                                   met      macro extracted
output_noise                    <= 250         uV rms  102.5            97.59            104.2   stretch  macro extracted
powerdown_current_fast          <= 10          uA                                        2.461   stretch  macro extracted
passband_gain                   -1 to 0.5      dB      -0.5887                                   met      macro extracted
stopband_attenuation            >= 30          dB      39.23            44.41            33.95   met      macro extracted
opamp_phase_margin              >= 55          deg     61               60.69            62.01   met      cells extracted
bias_loop_phase_margin          >= 45          deg     71.1             87.47            56.16   met      cells extracted
bias_startup                    <= 1.5         us      0.9644           1.324            0.8889  met      macro extracted
cm_hold_inside_bound            <= 100         mV      5.954            10.65            1.448   met      macro extracted
cm_rail_outside_bound           <= 0.25        V       0.161            0.1176           0.2216  met      macro extracted
cm_hold_mismatch                <= 100         mV      8.17 to 61.18    7.983 to 49.03           met      macro extracted
model_edge_agreement            <= 3           %       1.2              0.997            1.49    met      model vs. macro extracted
sequencer_bench                 <= 0                   0                                         met      RTL and cells in Icarus
sequencer_reset                 <= 0                   0                                         met      RTL in Icarus
sequencer_route                 <= 0                   0                                         met      OpenROAD flow
sequencer_setup_slack           >= 0           ns      76.92                                     met      OpenROAD flow
sequencer_hold_slack            >= 0           ns      0.1648                                    met      OpenROAD flow
wakeup_time_bw1                 <= 6           us      5.833            6.655            5.17    missed   macro extracted
wakeup_time_count_26_bw1        <= 6           us      6.837            7.664            6.172   missed   macro extracted
thd_bw1                         <= -50         dB      -88.43           -73.86           -82.69  met      macro extracted
powerdown_current_bw1           <= 2           uA      0.07473                                   met      macro extracted
powerdown_current_fast_bw1      <= 10          uA                                        2.462   stretch  macro extracted
bw_change_recovery              <= 6           us      3.573            4.288            2.92    met      macro extracted
bw_change_cm_rail               >= 0.25        V       0.7304           0.6914           0.7952  met      macro extracted
wakeup_time_count_26            <= 6           us      4.932            5.374            4.612   met      macro extracted
opamp_current_startup           <= 1.5         us      0.5621           0.7833           0.4496  met      macro extracted
opamp_a2_phase_margin           >= 55          deg     60.45            61.66            62      met      cells extracted
opamp_a3_phase_margin           >= 55          deg     78.52            65.76            70.22   met      cells extracted
opamp_a3_phase_margin_hold      >= 55          deg     60.29            62.1             61.68   met      cells extracted
gmc_over_goc                    >= 3                   26.27            48.93            16.56   met      macro extracted
bias_loop_low_supply            >= 45          deg     78.01            87.47            62.65   met      cells extracted
cm_stability_margin_mismatch    >= 1.5                 7.156 to 10.29   2.734 to 7.531           met      macro extracted
cm_decay_reference              0.9 to 1.1             1.028            1.03                     met      macro extracted
cm_mismatch_a1                  -100 to 100    mV      -57.64 to 56.95  -51.87 to 41.56          met      macro extracted
cm_mismatch_a2                  -100 to 100    mV      -77.88 to 74.06  -62.1 to 48.13           met      macro extracted
cm_mismatch_a3                  -100 to 100    mV      -70.47 to 66.65  -59.05 to 45.75          met      macro extracted
passband_edge_bw1               0.35 to 0.675  MHz     0.4862           0.4012           0.5898  met      macro extracted
passband_ripple_bw1             <= 0.9         dB      0.6196           0.611            0.6169  met      macro extracted
stopband_attenuation_bw1        >= 30          dB      57.37            62.52            52.13   met      macro extracted
stopband_2mhz_bw1               >= 30          dB      39.2             44.39            33.84   met      macro extracted
passband_gain_bw1               -1 to 0.5      dB      -0.8126                                   met      macro extracted
bias_startup_bw1                <= 1.5         us      0.9651           1.324            0.8899  met      macro extracted
opamp_phase_margin_bw1          >= 55          deg     62.13            60.23            64.1    met      cells extracted
opamp_a2_phase_margin_bw1       >= 55          deg     62.5             60.79            64.33   met      cells extracted
opamp_a3_phase_margin_bw1       >= 55          deg     81.41            64.43            71.67   met      cells extracted
opamp_a3_phase_margin_hold_bw1  >= 55          deg     62.44            61.12            63.96   met      cells extracted
supply_current_bw1              <= 3.5         mA      2.173                                     met      macro extracted
output_noise_bw1                <= 250         uV rms  92.12            78.96            108.5   stretch  macro extracted
model_edge_agreement_bw1        <= 3           %       0.388            0.249            0.441   met      model vs. macro extracted
==============================  =============  ======  ===============  ===============  ======  =======  =========================

.. end generated specification table

4.2 Open rows
-------------

Three items are not met, and each stands in signoff/pending with its
figure. With BW high the wake-up misses 6 us at slow at COUNT 16
(6.66 us) and at every corner at COUNT 26 (6.17 to 7.66 us). READY rises
1.80 us after PD at COUNT 16 and 2.80 us at COUNT 26, and the filter's own
1 % settling at a 0.40 to 0.59 MHz edge takes 3.3 to 4.8 us after it. An
edge placed high enough to settle in time would leave the mode's window at
the top of the corner cube, so on this design the rows are out of reach
(``doc/attempts.rst`` section 11). The power-up case of the
sequencer passes on the synthesised sky130_fd_sc_hd cells and misses on
the RTL in Icarus, whose flip-flops see no PD edge when PD is high from
time zero (section 11).

4.3 Corner cube
---------------

The short benches also run in CI at all 16 corners of the cube of ss and
ff, 1.62 and 1.98 V, -40 and 125 C and low and high passives
(``signoff/nunrc_crossings.toml``), with the macro extracted, and
ac runs there in both modes. Their rows carry the specification's limits.
The extremes from the corner-cube configuration of the CI run of section
4.1 are listed below.

====================================  ==========  ===================  ========
Figure                                Extreme     Corner               Limit
====================================  ==========  ===================  ========
0.5 dB passband edge (MHz)            0.703       ff, 1.62 V, 125 C,   >= 0.7
                                                  high passives
0.5 dB passband edge (MHz)            1.344       ss, 1.98 V, -40 C,   <= 1.35
                                                  low passives
passband ripple (dB)                  0.722       ss, 1.62 V, 125 C,   <= 0.9
                                                  low passives
attenuation at 4 MHz (dB)             30.6        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
A1 phase margin (deg)                 58.6        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
A2 phase margin (deg)                 57.8        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
A3 phase margin, switch closed (deg)  65.8        ss, 1.62 V, -40 C,   >= 55
                                                  high passives
A3 phase margin, switch open (deg)    57.7        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
bias loop phase margin (deg)          56.2        ff, 1.98 V, 125 C,   >= 45
                                                  low passives
edge with BW high (MHz)               0.352       ff, 1.62 V, 125 C,   >= 0.35
                                                  high passives
edge with BW high (MHz)               0.672       ss, 1.98 V, -40 C,   <= 0.675
                                                  low passives
ripple with BW high (dB)              0.635       ss, 1.98 V, -40 C,   <= 0.9
                                                  low passives
attenuation at 2 MHz, BW high (dB)    30.5        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
attenuation at 4 MHz, BW high (dB)    49.0        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
====================================  ==========  ===================  ========

The edge keeps 0.5 % at the low end and 0.4 % at the high end of its
window with BW low, and 0.7 % and 0.4 % with BW high, where the 2 MHz
attenuation keeps 0.5 dB at the same corner. The op-amp loops keep 2.7 to
3.6 degrees at the ss, 1.98 V, -40 C corner with low passives.

5. Power-down and wake-up
=========================

PD acts asynchronously. Its rise sets INT_SHORT, clears READY and the
cycle counter and presets the synchroniser, so a PD pulse shorter than a
clock period, or one that arrives while CLK is stopped, still restarts a
full count. In power-down the PMOS gates are pulled to VDDA and the NMOS
gates to VSSA, the mid-supply divider is opened and IBIAS is disconnected,
so no DC path remains and the sequencer's clock is gated off.

The fall of PD is synchronised by two flip-flops. INT_SHORT stays high for
exactly COUNT clock cycles after the second flip-flop releases, and then
falls as READY rises on the same edge. During the short each op-amp is a
unity-gain follower, so the bias loop settles in that state. The sequence
is shown below.

.. code-block:: text

    PD         ‾‾‾‾‾‾‾‾‾\_________________________________________________
    CLK        _________|‾|_|‾|_|‾|_|‾|_   ...   _|‾|_|‾|_|‾|_|‾|_|‾|_|‾|_
    bias       ---------/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    INT_SHORT  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   ...   ‾‾‾‾‾\___________________
    READY      ___________________________   ...   _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    OUTP-OUTN  0 V (shorted) ..................      ...  \__ settles to 1 %
                        |<- 2 sync + COUNT cycles ->|<- filter settling ->|

The timing figures at 10 MHz are listed below, at COUNT 16 and BW low
unless a line says otherwise.

=====================================  ====  ====  ====  =====
Event after PD falls                   tt    slow  fast  Limit
=====================================  ====  ====  ====  =====
VDDA current within 5 % of final (us)  0.56  0.78  0.45  1.5
replica output within 10 mV (us)       0.96  1.32  0.89  1.5
READY rises (us)                       1.80  1.80  1.80
output within 1 % and 20 mV (us)       3.93  4.37  3.61  6
the same at COUNT 26 (us)              4.93  5.37  4.61  6
the same with BW high (us)             5.83  6.66  5.17  6
the same with BW high, COUNT 26 (us)   6.84  7.66  6.17  6
=====================================  ====  ====  ====  =====

The figures are from the wake bench of the run of section 4, with the
sequencer's RTL co-simulated in ngspice by d_cosim and the macro
extracted.
In the bench PD falls on a rising CLK edge, so READY rises 18 clock
periods later, two for the synchroniser and 16 for COUNT. A fall between
edges shortens this by the phase of the fall.

The wake-up waveform below was simulated at the three corners with a
+0.4 V differential DC input. It shows PD, INT_SHORT and READY at slow and
the differential and common-mode output at each corner. While the bias
starts, the output common mode rises towards VDDA for about 0.5 us with the
integrators still shorted, and it is back at VDDA/2 more than 1 us before
the release. PD is high before 2 us, and INT_SHORT rises at 1 ns, where the
bench gives the co-simulated sequencer its power-up edge. CLK stops three
cycles after READY rises, because the sequencer gates its own clock once
READY is high.

.. image:: wake_up.png

6. Frequency response
=====================

The response below is from the ac bench of the same run, at the three
corners and in both modes, from the source EMF to the differential output
with the ADC load. The dotted lines mark the 0.7 to 1.35 MHz window of the
0.5 dB edge with BW low and the 0.35 to 0.675 MHz window with BW high.

The 0.5 dB passband edge is the highest frequency at which the gain is
0.5 dB below its value at 10 kHz, and the ripple is the peak-to-peak gain
variation from 10 kHz up to that edge. The passband peak stands about
0.1 dB above the 10 kHz gain, so an edge taken 0.5 dB below the peak is
0.7 to 1.3 % lower in either mode. The ac bench prints that edge as edge_peak_mhz beside the
row's figure.

.. image:: frequency_response.png

6.1 Model agreement
-------------------

The Verilog-A model (model/nunrc_filter.va, compiled by OpenVAF) holds the
filter's resistors and capacitors and three behavioural op-amps with finite
DC gain, unity-gain frequency, second pole, output resistance and a
common-mode path with Gmc and Goc. Its parameters come from block
simulations of the extracted op-amp and bias block and from single kit
resistors and capacitors at each corner. The model bench runs those block
simulations, the transistor filter's AC and the model's AC at each corner
and in both modes. Its figures from the run of section 4 are listed below.

==================================  ======  ======  ======  ===============
Figure                              tt      slow    fast    Source
==================================  ======  ======  ======  ===============
op-amp DC gain (dB)                 60.36   62.65   55.97   cells extracted
op-amp unity-gain frequency (MHz)   4057    4384    3460    cells extracted
op-amp second pole (MHz)            161.5   167.6   154.0   cells extracted
Gmc (uA/V)                          -9.09   -17.47  -6.57   cells extracted
Goc (uA/V)                          0.346   0.358   0.397   cells extracted
RU (kOhm)                           35.01   38.12   32.17   kit resistor
bandwidth gate, BW high (Ohm)       30.4    100.1   21.5    cells extracted
0.5 dB edge, transistors (MHz)      0.9710  0.8003  1.1805  macro extracted
0.5 dB edge, model (MHz)            0.9826  0.8083  1.1981  model
edge error (%), limit 3             1.20    0.997   1.49    model
the same with BW high (MHz)         0.4862  0.4012  0.5899  macro extracted
model with BW high (MHz)            0.4881  0.4022  0.5924  model
edge error with BW high (%)         0.388   0.249   0.441   model
ripple (dB)                         0.582   0.555   0.613   model
attenuation at 4 MHz (dB)           38.73   43.99   33.36   model
largest stable R, model (kOhm)      400.7   197.3   597.0   model
largest stable R, criterion (kOhm)  400.7   197.2   598.4   criterion code
==================================  ======  ======  ======  ===============

The unity-gain frequency is that of the op-amp's transconductance into
its own output capacitance, which the filter's resistive load does not
see. The model's largest stable R is found from its own common-mode growth
rate, and the criterion code's from the poles of its nodal network. The
boundary pole crosses at s = 0, where only Gmc, Goc and the resistors
count. The two agree within 0.22 %, because the criterion code takes RIN
with the source as exactly RU, while the model has them 0.24 % apart, which
moves the bound a little with A3's common-mode path. The model takes
the macro's own wiring from its extraction, one mean value for each group
of nets, and leaves out the switch cells' own capacitance on the virtual
grounds. With BW low its edge stands 1.0 to 1.5 % above the transistors',
against 0.4 to 0.5 % with the wire estimates of the schematic top (the CI
run of commit 1fbffa2).

6.2 Stopband and distortion (model)
-----------------------------------

Records too long for CI use the model. They were written by ``make
model-records`` on commit 077f2a2, the design of this datasheet with the
macro extracted (doc/notes_model.rst). Every figure below comes from the
model except where a column says so. The stopband attenuation relative to
the DC gain is listed below.

======  ========  ========  =========  =========  ====================
Corner  4 MHz     8 MHz     12 MHz     20 MHz     Transistors, 4 MHz
======  ========  ========  =========  =========  ====================
tt      38.7 dB   56.9 dB   67.1 dB    79.4 dB    39.2 dB
slow    44.0 dB   62.1 dB   72.3 dB    84.5 dB    44.4 dB
fast    33.4 dB   51.6 dB   61.8 dB    74.0 dB    34.0 dB
======  ========  ========  =========  =========  ====================

At every corner the least attenuation between 4 and 20 MHz is the value at
4 MHz.

The THD of a 200 kHz tone against its differential peak-to-peak amplitude
is listed below. The model's only nonlinearity is a smooth limit of each
op-amp's output stage, set from the opamp_swing bench of the same corner,
so these figures give the output stages' share alone. At slow the
transistor filter's THD at 0.8 Vpp is 18 dB above the model's, because at
that corner the figure depends on the load's sampling switch, which
conducts weakly at mid-supply (10.2 kOhm), and it holds for that switch.

======  ========  ========  ========  ========  ========  ====================
Corner  0.4 Vpp   0.8 Vpp   1.2 Vpp   1.6 Vpp   2 Vpp     Transistors, 0.8 Vpp
======  ========  ========  ========  ========  ========  ====================
tt      -99.5     -87.2     -79.7     -74.0     -69.4     -86.0
slow    -99.0     -86.6     -79.0     -73.3     -68.4     -68.6
fast    -97.3     -85.0     -77.6     -72.1     -67.5     -83.3
======  ========  ========  ========  ========  ========  ====================

All THD figures are in dB.

6.3 Second bandwidth
--------------------

BW high joins an added capacitor beside each of C1, CA and CB on both
sides, through a series transmission gate on the virtual-ground side, and
halves the edge. The resistors do not change, so Gmc, Goc, the criterion
margin and the common mode under mismatch are those of BW low. The added
capacitors lift the pair's Q by 2 %, which the op-amps' excess phase does at
1 MHz but only half as much at 0.5 MHz, so the two responses have the same
shape. Every row of the specification holds with BW high under its own
limit, and only the edge window is halved, to 0.35 to 0.675 MHz. These rows
end in _bw1 in the table of section 4.1, and the attenuation at 2 MHz, four
times the edge, has a row of its own.

BW must be static while PD is low, like COUNT. It is set while PD is high,
and the wake-up then runs in the selected mode. While BW is low a second
gate holds each added capacitor discharged, and INT_SHORT leaves every
added capacitor discharged at the release in both modes. The two wake-up
rows with BW high are open (section 4.2).

The edge of each mode at each corner is listed below, with the range over
the 16 corners of the corner cube.

=====================================  =======  =======  =======  ===============
Figure                                 tt       slow     fast     cube
=====================================  =======  =======  =======  ===============
0.5 dB edge, BW low (MHz)              0.971    0.800    1.181    0.703 to 1.344
0.5 dB edge, BW high (MHz)             0.486    0.401    0.590    0.352 to 0.672
ripple, BW high (dB)                   0.62     0.61     0.62     0.59 to 0.63
attenuation at 2 MHz, BW high (dB)     39.2     44.4     33.8     30.5 to 47.6
=====================================  =======  =======  =======  ===============

A change of BW while the filter runs is a misuse. The output then recovers
as listed below, for a +0.4 V differential DC input with BW raised 7.9 us
after the release and lowered 10 us later (bw_change bench). Raising BW
joins discharged capacitors to the virtual grounds, so the output dips and
settles with the 0.5 MHz response. Lowering it leaves the base capacitors
holding the right charge, so only the gates' charge disturbs the output.

=====================================  =======  =======  =======  =====
Figure                                 tt       slow     fast     Limit
=====================================  =======  =======  =======  =====
recovery after BW rises (us)           3.57     4.29     2.92     6
recovery after BW falls (us)           0.24     0.06     0.31     6
common mode to a rail, least (V)       0.730    0.691    0.795    0.25
=====================================  =======  =======  =======  =====

All figures of this section are from the CI run of section 4.1, the cube
range from its corner-cube configuration, with the macro extracted.

7. Common-mode stability
========================

The op-amps carry no common-mode feedback. Each op-amp's output common
mode is held by its negative Gmc through the filter's resistors, against
its common-mode output conductance Goc. The common-mode half circuit gets a
right-half-plane pole once the resistor level exceeds a bound set by Gmc
and Goc, and the criterion margin is that bound over the chosen RU. The
figures of the criterion bench at each corner are listed below, from the
run of section 4.

=============================================  =======  =======  =======
Figure                                         tt       slow     fast
=============================================  =======  =======  =======
Gmc (uA/V)                                     -9.10    -17.51   -6.57
Goc (uA/V)                                     0.346    0.358    0.397
RU (kOhm)                                      35.01    38.12    32.17
abs(Gmc) RU                                    0.318    0.667    0.211
largest stable R (kOhm)                        400.6    196.7    598.4
margin, limit 1.5                              11.44    5.16     18.6
common mode held at RU (mV from VDDA/2)        6.0      10.7     1.5
common mode outside the bound (V from rail)    0.161    0.118    0.222
=============================================  =======  =======  =======

The bound includes A3's common-mode path, whose four RC scale with the
other filter resistors. Without the path the margins would be 4.74, 2.18
and 7.49. The outside run uses all filter resistors scaled together by
29.3 (tt), 13.4 (slow) and 47.0 (fast) and lasts until A3's common mode has
settled. At fast no resistor level gives the 10 us growth that the bench
aims at, so it takes the level of fastest growth (31 us). A flat extraction
has no resistor to scale, so the outside run alone keeps the schematic
top, with the extracted leaf cells and the extracted macro's wiring added
on its 18 nets. Every other run of the criterion and model benches takes
the extracted macro.

The stability map below is from the records of section 6.2. It shows the model's stability boundary over RU and Gmc at each
corner's Goc, from ``make model-records`` on commit 077f2a2, with the three
corners' operating points. The filter is stable below the boundary. The
boundaries of the three corners almost coincide, because Goc differs little
between them, and slow, where Gmc is largest, sits nearest the boundary.

.. image:: stability_map.png

In the criterion bench, one transient at RU holds every op-amp's output
common mode near VDDA/2, and one at a resistor level well outside the bound
drives it to a rail. Both are rows of section 4 (cm_hold_inside_bound and
cm_rail_outside_bound).

8. Crossings
============

The criterion, thd and wake benches were run once outside CI at the
crossings that the supply, temperature and passive ranges allow, with the
core extracted (``make crossings``, on the circuits of commit a78336f).
That run came before the second bandwidth and the drawn switch cells, with
BW low only, and it was not repeated on the present circuits. The shorter benches run at the
whole cube in CI (section 4.3). The crossings are listed below.

====================  =======  ======  ======  ===========
Crossing              Process  VDDA    Temp    Res and cap
====================  =======  ======  ======  ===========
hot_res_high          ss       1.62 V  125 C   high
cold_res_low          ff       1.98 V  -40 C   low
fast_hot_low_supply   ff       1.62 V  125 C   low
slow_low_passives     ss       1.62 V  -40 C   low
fast_high_passives    ff       1.98 V  125 C   high
====================  =======  ======  ======  ===========

Every row of those benches was met at every crossing. The extremes are
listed below.

=====================================  ==========  ===================
Figure                                 Extreme     Crossing
=====================================  ==========  ===================
THD, 0.8 Vpp differential at 200 kHz   -73.2 dB    slow_low_passives
criterion margin                       6.89        slow_low_passives
common mode outside the bound          0.227 V     fast_hot_low_supply
wake-up, COUNT 16                      4.57 us     hot_res_high
wake-up, COUNT 13                      4.27 us     hot_res_high
wake-up, COUNT 26                      5.57 us     hot_res_high
=====================================  ==========  ===================

Two fixed-seed mismatch draws of the wake bench at each crossing settled
within 0.01 us of the nominal run. The figures of each crossing are in the
project's crossing record.

9. Mismatch
===========

Mismatch is run with fixed seeds at tt and slow, where Gmc, and with it the
common-mode error of a given current imbalance, is largest. Every mismatch
run starts in power-down and runs until its output common modes have
settled. The specification's row takes the largest output common-mode error
of the three op-amps in each of 16 samples at each corner, and the project
rows take the mean less and plus three sigma of each op-amp's error over 32
samples, and each sample's common-mode stability margin, estimated from the
decay of its common mode after a small current step at A3's outputs. All
are in the table of section 4.

In the run of section 4 the largest error of the first 16 samples is
61.2 mV at tt and 49.0 mV at slow against the limit of 100 mV. At three
sigma over 32 samples, A2 and A3 reach -77.9 to 74.1 mV and -70.5 to
66.7 mV at tt and -62.1 to 48.1 mV and -59.0 to 45.7 mV at slow. The
lowest margin estimate of a sample is 2.73 at slow and 7.16 at tt. The
extracted macro changes the netlist, so the fixed seeds draw different
samples than in earlier runs, in which the worst of 16 samples reached
49.4 mV at tt (the CI run of commit 1fbffa2) and 91.7 mV at tt (the CI
run of commit 6e259f5). The mode
does not change these rows, because the resistors stay.

The spread at tt is set mostly by the replica's folding sources and tail,
whose imbalance shifts the folding current of every op-amp, and at slow by
each op-amp's own folding sources, tail and sinks. A3's common-mode path
halved A3's sensitivity to its own and A2's imbalance at slow, where the
loop through A2 and A3 made A3 the worst output before. The sensitivity
table is in ``doc/notes_nunrc_ota.rst``, and a second fixed-seed draw, run
outside CI, is in the project's attempt log.

10. Noise
=========

The integrated differential output noise from 1 kHz to 1 MHz is 102.5 uV
rms at tt, 97.6 uV rms at slow and 104.2 uV rms at fast with BW low, and
92.1, 79.0 and 108.5 uV rms with BW high, against the stretch limit of
250 uV rms, from the noise bench run alone on commit 2b24261 on 2026-12-25
(``signoff sim signoff/nunrc.toml noise --corner tt,slow,fast``, macro
extracted, 1 kOhm source and the bench's ADC load per side). The figures are
estimates from ngspice's .noise at the operating point with READY high,
because ngspice has no periodic noise analysis. The sequencer's clock is
gated off once READY is high, so no clock runs while the filter is in use.

The kit's resistors, those of the bias block included, make their thermal
noise in .noise.

11. Wake sequencer
==================

The sequencer (rtl/nunrc_wake.sv) is synthesised onto sky130_fd_sc_hd. Its
flip-flops are clocked through the kit's latch-based clock gate
(sky130_fd_sc_hd__dlclkp_1), which is enabled only while PD is low and
INT_SHORT is high, so the clock stops in power-down and again once READY is
high. The sequencer's share of the power-down current was 0.071 uA at tt
in the powerdown bench (signoff sim on the schematic of commit 6fdc44d),
mostly the charging of the gate's own CLK input. The whole macro's
power-down current is in section 4.

The logic figures are listed below. The testbench and the reset test run
the RTL in Icarus, and the power-up case runs the synthesised cells with
the kit's Verilog models. The flow figures are from the kit's stock
OpenROAD flow on platform sky130hd at 10 MHz, timed at the ss_n40C_1v60
and ff_n40C_1v95 Liberty views with a 5 % derate.

=====================  ======  ======  ======================================
Figure                 Value   Limit   Source
=====================  ======  ======  ======================================
testbench failures     0       0       RTL, 78 checks, and cells, 9 checks
unknown outputs        0       0       RTL, 20,400 samples after PD
power-up on the RTL    9 of 9          RTL, a listed miss
routing violations     0       0       detailed router of the stock flow
setup slack            76.92   >= 0    ns, at ss_n40C_1v60
hold slack             0.165   >= 0    ns, at ff_n40C_1v95
=====================  ======  ======  ======================================

The figures are from the sequencer and flow benches of the run of
section 4.

The testbench checks the exact count for COUNT 1, 13, 16, 26, 31 and 0
(32 cycles), PD pulses of 20 and 60 ns while READY is high and in the
middle of a count, PD raised while CLK is stopped low and high, and PD
falling at five phases of CLK. The reset test samples INT_SHORT and READY
every 5 ns after PD is asserted and counts every unknown value. The
power-up case holds PD high from time zero with every flip-flop unknown.
On the cells, READY stays low until a full count after PD first falls. On
the RTL it fails, because the RTL's flip-flops respond only to the rising
edge of PD (section 4.2).

12. Layout and area
===================

The macro is drawn whole by klayout.db scripts: the leaf cells, the
filter's resistor arrays and capacitor pairs, and the straps between them
(doc/notes_nunrc_filter.rst). It passes the kit's KLayout DRC deck and
Magic's rules with no error, matches the schematic in LVS, and its LEF
abstract passes signoff's LEF check and the OpenROAD grid test. Every bench
that places the filter simulates the macro's flat extraction (capacitance
only). The sequencer is placed and routed by the stock flow. The areas are
listed below.

===============  ====================  ===========  ==============================
Block            Size                  Area         Source
===============  ====================  ===========  ==============================
nunrc_filter     736.0 x 640.0 um      471,040 um2  drawn macro
nunrc_ota        168.8 x 281.5 um      47,510 um2   drawn, three in the macro
nunrc_bias       174.8 x 630.1 um      110,110 um2  drawn, one in the macro
nunrc_switch     31.34 x 48.37 um      1,516 um2    drawn, six in the macro
nunrc_bw_switch  24.66 x 56.48 um      1,393 um2    drawn, six in the macro
nunrc_wake       46.53 x 46.53 um die  2,165 um2    routed by the flow
===============  ====================  ===========  ==============================

The macro is drawn in three stage columns, with the bias block as a fourth
column on the right. The leaf cells cover 270,100 um2, the capacitor
plates 31,300 um2 and the resistor arrays 8,800 um2. The rest is the
channels, the gaps for the supply stripes and the space over the stages
left by the taller bias block.

The input pairs of the op-amp and of the replica are drawn as common
centroids in two rows, each in its own p-well over deep n-well with its
body on its tail. The folding sources and sinks are interdigitated with
end dummies. Each filter resistor pair is interleaved in one array with a
dummy at each end, the four RC form one common-centroid array, and each
capacitor pair stands side by side, mirrored about its column's centre,
with the top plate on the virtual ground. The macro is shown below.

.. image:: nunrc_filter_layout.png

The wiring of each virtual ground, output and added plate in the
extracted macro is given below, with the leaf cells' own capacitance left
out, against the budgets of the plan. It is a documented figure, not a
gate.

.. Generated by nunrc/wiring_table.py from the netlist of the CI run of commit 7de0e5f (criterion bench, tt).

=================  ======  ========  ======  ========  ==========  ===========
Net                P       P (fF)    N       N (fF)    P - N (%)   budget (fF)
=================  ======  ========  ======  ========  ==========  ===========
A1 virtual ground  x1p        135.2  x1n        127.7         5.7           50
A2 virtual ground  x2p        133.5  x2n        129.0         3.4           50
A3 virtual ground  x3p        127.0  x3n        122.3         3.8           50
A1 output          y1p        414.3  y1n        407.5         1.7          300
A2 output          y2p        295.5  y2n        300.7         1.8          300
A3 output          outp       346.1  outn       349.8         1.1          300
C1X plate          c1xp        95.3  c1xn        95.5         0.2            -
CAX plate          caxp        76.2  caxn        76.3         0.1            -
CBX plate          cbxp        73.4  cbxn        73.5         0.1            -
=================  ======  ========  ======  ========  ==========  ===========

The virtual grounds carry 122 to 135 fF against a 50 fF budget, mostly
the VSSA shield over the top plates and the coupling to the added plates
and to the other side's virtual ground. It adds to the op-amps' own
1.7 pF of input capacitance. P and N agree within 3.4 to 5.7 %. The
outputs carry 295 to 415 fF against 300 fF, most of it the MIM bottom
plates to the substrate and the shield above them. The op-amp loop benches
carry these wiring figures (doc/notes_nunrc_filter.rst section 4), and
every phase-margin row is met with them.

Not checked by the sign-off, and left to the chip: antenna rules, density
and fill. Wire resistance is not extracted, since the extraction is of
capacitance only.

13. Application notes
=====================

PD must be held high while VDDA ramps. The sequencer's flip-flops have no
power-on reset, and only PD puts them in a known state.

The short must cover the bias settling and leave time for the filter. The
integrators are released after 2 + COUNT cycles of CLK, less the phase of
the PD fall. At 10 MHz, COUNT from 13 to 26 gives 1.5 to 2.8 us, which is
the window for any clock: COUNT + 2 clock periods must lie between 1.5 us
(the bias start-up limit) and 2.8 us (the release that was run at the
slowest corner within the 6 us wake-up limit). COUNT is not clamped. A
value of 1 to 31 gives that many cycles, and 0 gives 32. COUNT must not
change while PD is low.

BW is set like COUNT, while PD is high, and must not change while PD is
low. A change while the filter runs is a misuse, from which the output
recovers within the times of section 6.3. With BW high the wake-up misses
6 us (section 4.2), so a system that needs the 0.5 MHz edge must allow at
least the times of section 5, 6.62 us at COUNT 16 and 7.63 us at COUNT 26
at slow. The wake bench was not run at the corners of the cube, where the
edge with BW high goes down to 0.353 MHz and the settling is longer.

The source's common mode must be VDDA/2. The op-amps carry no common-mode
feedback, so an input common-mode offset reaches the output common mode of
every op-amp through the filter's resistors. The load must draw no DC
current from the outputs, as the ADC's sampling capacitor does not. IBIAS
is a 10 uA current into the macro from a PMOS mirror, as the benches drive
it, and it is disconnected in power-down.
