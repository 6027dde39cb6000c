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
A1     C1                                60 x 59.56 um, 7.15 pF
A1     C1X, with BW high                 60 x 60.53 um, 7.26 pF
A2     R1, R4 (crossed from A3)          RU
A2     RQ                                1.706 RU
A2     CA                                46 x 45.44 um, 4.18 pF
A2     CAX, with BW high                 46 x 48.01 um, 4.42 pF
A3     R3                                RU
A3     RC, four, output to both inputs   8 RU
A3     CB                                46 x 45.44 um, 4.18 pF
A3     CBX, with BW high                 46 x 44.38 um, 4.08 pF
=====  ================================  ======================

2. Pins
=======

The macro's pins are listed below. The digital pins are 1.8 V CMOS on
VDDA.

============  =========  ====================================================
Pin           Direction  Description
============  =========  ====================================================
VDDA, VSSA    supply     1.62 to 1.98 V
INP, INN      input      common mode VDDA/2, driven from 1 kOhm per side
OUTP, OUTN    output     into the ADC sampling network, 2 pF per side
IBIAS         input      10 uA sunk by the macro from a PMOS mirror
PD            input      power-down, active high, asynchronous
CLK           input      sequencer clock, 10 MHz nominal
COUNT[4:0]    input      clock cycles of integrator short after PD falls
BW            input      bandwidth, low for 1 MHz and high for 0.5 MHz
READY         output     high once the integrators are released
============  =========  ====================================================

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
Load                   2 pF per side               ADC sampling capacitor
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
high. "cells extracted" means that the op-amps, the bias block and both
switch cells are simulated extracted from their drawn layout (capacitance
only), while the filter's resistors, capacitors and wiring and the
sequencer's kit cells are simulated from their netlists with junction
areas and estimated wire loads. "model vs. cells extracted" compares the
Verilog-A model with that transistor filter.

.. begin generated specification table

The table was written by nunrc/datasheet_table.py from the CI run of commit 1fbffa2 on 2026-12-24.

==============================  =============  ======  ===============  ===============  ======  =======  =========================
Row                             Limit          Unit    tt               slow             fast    Status   Source
==============================  =============  ======  ===============  ===============  ======  =======  =========================
passband_edge                   0.7 to 1.35    MHz     0.9695           0.7989           1.179   met      cells extracted
passband_ripple                 <= 0.9         dB      0.5847           0.5605           0.6108  met      cells extracted
thd                             <= -50         dB      -86.04           -68.52           -83.36  met      cells extracted
cm_stability_margin             >= 1.5                 11.44            5.162            18.6    met      cells extracted
wakeup_time                     <= 6           us      3.909            4.35             3.589   met      cells extracted
supply_current                  <= 3.5         mA      2.173                                     met      cells extracted
powerdown_current               <= 2           uA      0.0738                                    met      cells extracted
output_noise                    <= 250         uV rms  139.8            133.3            142.1   stretch  cells extracted
powerdown_current_fast          <= 10          uA                                        2.461   stretch  cells extracted
passband_gain                   -1 to 0.5      dB      -0.5919                                   met      cells extracted
stopband_attenuation            >= 30          dB      39.06            44.28            33.73   met      cells extracted
opamp_phase_margin              >= 55          deg     59.69            58.46            61.44   met      cells extracted
bias_loop_phase_margin          >= 45          deg     71.1             87.47            56.16   met      cells extracted
bias_startup                    <= 1.5         us      0.9562           1.322            0.89    met      cells extracted
cm_hold_inside_bound            <= 100         mV      5.957            10.65            1.447   met      cells extracted
cm_rail_outside_bound           <= 0.25        V       0.161            0.1176           0.2216  met      cells extracted
cm_hold_mismatch                <= 100         mV      6.186 to 49.39   2.583 to 37.26           met      cells extracted
model_edge_agreement            <= 3           %       0.487            0.369            0.523   met      model vs. cells extracted
sequencer_bench                 <= 0                   0                                         met      RTL and cells in Icarus
sequencer_reset                 <= 0                   0                                         met      RTL in Icarus
sequencer_route                 <= 0                   0                                         met      OpenROAD flow
sequencer_setup_slack           >= 0           ns      76.92                                     met      OpenROAD flow
sequencer_hold_slack            >= 0           ns      0.1648                                    met      OpenROAD flow
wakeup_time_bw1                 <= 6           us      5.802            6.623            5.14    missed   cells extracted
wakeup_time_count_26_bw1        <= 6           us      6.803            7.629            6.14    missed   cells extracted
thd_bw1                         <= -50         dB      -88.37           -73.89           -82.74  met      cells extracted
powerdown_current_bw1           <= 2           uA      0.08061                                   met      cells extracted
powerdown_current_fast_bw1      <= 10          uA                                        2.462   stretch  cells extracted
bw_change_recovery              <= 6           us      2.91             3.533            2.391   met      cells extracted
bw_change_cm_rail               >= 0.25        V       0.6958           0.6742           0.7464  met      cells extracted
wakeup_time_count_26            <= 6           us      4.91             5.352            4.589   met      cells extracted
opamp_current_startup           <= 1.5         us      0.5614           0.776            0.4501  met      cells extracted
opamp_a2_phase_margin           >= 55          deg     59.97            59.65            61.86   met      cells extracted
opamp_a3_phase_margin           >= 55          deg     80.65            63.77            70.15   met      cells extracted
opamp_a3_phase_margin_hold      >= 55          deg     59.68            59.89            61.34   met      cells extracted
gmc_over_goc                    >= 3                   26.27            48.93            16.56   met      cells extracted
bias_loop_low_supply            >= 45          deg     78.01            87.47            62.65   met      cells extracted
cm_stability_margin_mismatch    >= 1.5                 8.277 to 12.49   3.257 to 8.753           met      cells extracted
cm_decay_reference              0.9 to 1.1             1.011            1.013                    met      cells extracted
cm_mismatch_a1                  -100 to 100    mV      -57.39 to 52.14  -53.52 to 37.57          met      cells extracted
cm_mismatch_a2                  -100 to 100    mV      -73.52 to 69.03  -57.14 to 42             met      cells extracted
cm_mismatch_a3                  -100 to 100    mV      -68.18 to 65.32  -56.23 to 43.16          met      cells extracted
passband_edge_bw1               0.35 to 0.675  MHz     0.4869           0.4016           0.5907  met      cells extracted
passband_ripple_bw1             <= 0.9         dB      0.5815           0.5756           0.5739  met      cells extracted
stopband_attenuation_bw1        >= 30          dB      57.2             62.37            51.94   met      cells extracted
stopband_2mhz_bw1               >= 30          dB      39.03            44.25            33.64   met      cells extracted
passband_gain_bw1               -1 to 0.5      dB      -0.8203                                   met      cells extracted
bias_startup_bw1                <= 1.5         us      0.9575           1.322            0.8913  met      cells extracted
opamp_phase_margin_bw1          >= 55          deg     60.99            58.79            63.43   met      cells extracted
opamp_a2_phase_margin_bw1       >= 55          deg     61.8             59.6             64.17   met      cells extracted
opamp_a3_phase_margin_bw1       >= 55          deg     83.18            63.19            71.74   met      cells extracted
opamp_a3_phase_margin_hold_bw1  >= 55          deg     61.54            59.66            63.63   met      cells extracted
supply_current_bw1              <= 3.5         mA      2.173                                     met      cells extracted
output_noise_bw1                <= 250         uV rms  125.7            107.2            148.5   stretch  cells extracted
model_edge_agreement_bw1        <= 3           %       0.0756           0.0365           0.0778  met      model vs. cells extracted
==============================  =============  ======  ===============  ===============  ======  =======  =========================

.. end generated specification table

4.2 Open rows
-------------

Three items are not met, and each stands in signoff/pending with its
figure. With BW high the wake-up misses 6 us at slow at COUNT 16
(6.62 us) and at every corner at COUNT 26 (6.14 to 7.63 us). READY rises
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
(``signoff/nunrc_crossings.toml``), with every drawn cell extracted, and
ac runs there in both modes. Their rows carry the specification's limits.
The extremes from the corner-cube configuration of the CI run of section
4.1 are listed below.

====================================  ==========  ===================  ========
Figure                                Extreme     Corner               Limit
====================================  ==========  ===================  ========
0.5 dB passband edge (MHz)            0.702       ff, 1.62 V, 125 C,   >= 0.7
                                                  high passives
0.5 dB passband edge (MHz)            1.343       ss, 1.98 V, -40 C,   <= 1.35
                                                  low passives
passband ripple (dB)                  0.638       ss, 1.62 V, 125 C,   <= 0.9
                                                  low passives
attenuation at 4 MHz (dB)             30.3        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
A1 phase margin (deg)                 57.0        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
A2 phase margin (deg)                 57.2        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
A3 phase margin, switch closed (deg)  63.5        ss, 1.62 V, -40 C,   >= 55
                                                  low passives
A3 phase margin, switch open (deg)    56.9        ss, 1.98 V, -40 C,   >= 55
                                                  low passives
bias loop phase margin (deg)          56.2        ff, 1.98 V, 125 C,   >= 45
                                                  low passives
edge with BW high (MHz)               0.353       ff, 1.62 V, 125 C,   >= 0.35
                                                  high passives
edge with BW high (MHz)               0.673       ss, 1.98 V, -40 C,   <= 0.675
                                                  low passives
ripple with BW high (dB)              0.591       ss, 1.98 V, -40 C,   <= 0.9
                                                  high passives
attenuation at 2 MHz, BW high (dB)    30.3        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
attenuation at 4 MHz, BW high (dB)    48.8        ss, 1.98 V, -40 C,   >= 30
                                                  low passives
====================================  ==========  ===================  ========

The edge keeps 0.3 % at the low end and 0.5 % at the high end of its
window with BW low, and 0.8 % and 0.25 % with BW high, where the 2 MHz
attenuation keeps 0.3 dB at the same corner. The op-amp loops keep 1.9 to
2.2 degrees at the ss, 1.98 V, -40 C corner with low passives.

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
output within 1 % and 20 mV (us)       3.91  4.35  3.59  6
the same at COUNT 26 (us)              4.91  5.35  4.59  6
the same with BW high (us)             5.80  6.62  5.14  6
the same with BW high, COUNT 26 (us)   6.80  7.63  6.14  6
=====================================  ====  ====  ====  =====

The figures are from the wake bench of the run of section 4, with the
sequencer's RTL co-simulated in ngspice by d_cosim and every drawn cell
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
0.5 dB edge, transistors (MHz)      0.9695  0.7989  1.1793  cells extracted
0.5 dB edge, model (MHz)            0.9742  0.8019  1.1855  model
edge error (%), limit 3             0.487   0.369   0.523   model
the same with BW high (MHz)         0.4869  0.4016  0.5908  cells extracted
model with BW high (MHz)            0.4872  0.4018  0.5912  model
edge error with BW high (%)         0.076   0.037   0.078   model
ripple (dB)                         0.546   0.527   0.563   model
attenuation at 4 MHz (dB)           38.82   44.08   33.44   model
largest stable R, model (kOhm)      400.7   197.3   597.1   model
largest stable R, criterion (kOhm)  400.7   197.2   598.4   criterion code
==================================  ======  ======  ======  ===============

The unity-gain frequency is that of the op-amp's transconductance into
its own output capacitance, which the filter's resistive load does not
see. The model's largest stable R is found from its own common-mode growth
rate, and the criterion code's from the poles of its nodal network. The
boundary pole crosses at s = 0, where only Gmc, Goc and the resistors
count. The two agree within 0.22 %, because the criterion code takes RIN
with the source as exactly RU, while the model has them 0.24 % apart, which
moves the bound a little with A3's common-mode path. The model leaves out
the switch cells' own capacitance on the virtual grounds. With BW low its
edge stands 0.4 to 0.5 % above the transistors', against 0.02 to 0.09 %
before the bandwidth switches were added (the CI run of commit 6e259f5).

6.2 Stopband and distortion (model)
-----------------------------------

Records too long for CI use the model. They were written by ``make
model-records`` on commit bf4e936, before A3's common-mode path and the
1 % smaller capacitors, and were not rerun on the present circuits, so
they describe the earlier design. The transistor attenuation at 4 MHz of
the present design is in section 4. Every figure below comes from the
model except where a column says so. The stopband attenuation relative to the DC gain is listed
below.

======  ========  ========  =========  =========  ====================
Corner  4 MHz     8 MHz     12 MHz     20 MHz     Transistors, 4 MHz
======  ========  ========  =========  =========  ====================
tt      39.1 dB   57.2 dB   67.5 dB    79.7 dB    39.2 dB
slow    44.4 dB   62.5 dB   72.7 dB    84.9 dB    44.4 dB
fast    33.7 dB   51.9 dB   62.2 dB    74.3 dB    33.8 dB
======  ========  ========  =========  =========  ====================

At every corner the least attenuation between 4 and 20 MHz is the value at
4 MHz.

The THD of a 200 kHz tone against its differential peak-to-peak amplitude
is listed below. The model's only nonlinearity is a smooth limit of each
op-amp's output stage, set from the opamp_swing bench of the same corner,
so these figures give the output stages' share alone. At slow the
transistor filter's THD at 0.8 Vpp is 18 dB above the model's, so another
mechanism (not identified here) sets the distortion at that corner.

======  ========  ========  ========  ========  ========  ====================
Corner  0.4 Vpp   0.8 Vpp   1.2 Vpp   1.6 Vpp   2 Vpp     Transistors, 0.8 Vpp
======  ========  ========  ========  ========  ========  ====================
tt      -100.3    -88.0     -80.5     -74.8     -70.2     -86.6
slow    -99.9     -87.5     -79.9     -74.1     -69.3     -69.1
fast    -98.0     -85.7     -78.3     -72.8     -68.3     -83.9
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
0.5 dB edge, BW low (MHz)              0.970    0.799    1.179    0.702 to 1.343
0.5 dB edge, BW high (MHz)             0.487    0.402    0.591    0.353 to 0.673
ripple, BW high (dB)                   0.58     0.58     0.57     0.56 to 0.59
attenuation at 2 MHz, BW high (dB)     39.0     44.2     33.6     30.3 to 47.4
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
recovery after BW rises (us)           2.91     3.53     2.39     6
recovery after BW falls (us)           0.24     0.08     0.29     6
common mode to a rail, least (V)       0.696    0.674    0.746    0.25
=====================================  =======  =======  =======  =====

All figures of this section are from the CI run of section 4.1, the cube
range from its corner-cube configuration, with every drawn cell extracted.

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
aims at, so it takes the level of fastest growth (31 us).

The stability map below is from the earlier design (section 6.2). It shows the model's stability boundary over RU and Gmc at each
corner's Goc, from ``make model-records`` on commit bf4e936, with the three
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
49.4 mV at tt and 37.3 mV at slow against the limit of 100 mV. At three
sigma over 32 samples, A2 and A3 reach -73.5 to 69.0 mV and -68.2 to
65.3 mV at tt and -57.1 to 42.0 mV and -56.2 to 43.2 mV at slow. The
lowest margin estimate of a sample is 3.26 at slow and 8.28 at tt. The
bandwidth switches added devices to the netlist, so the fixed seeds now
draw different samples than in earlier runs, in which the worst of 16
samples reached 91.7 mV at tt (the CI run of commit 6e259f5). The mode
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

The integrated differential output noise from 1 kHz to 1 MHz is 139.8 uV
rms at tt, 133.3 uV rms at slow and 142.1 uV rms at fast with BW low, and
125.7, 107.2 and 148.5 uV rms with BW high, from the run of section 4,
against the stretch limit of 250 uV rms. The figures are
estimates from ngspice's .noise at the operating point with READY high,
because ngspice has no periodic noise analysis. The sequencer's clock is
gated off once READY is high, so no clock runs while the filter is in use.

ngspice turns the kit's voltage-dependent res_high_po into a noiseless
behavioural resistor, so the noise bench adds each filter resistor's
thermal noise with a plain resistor of its corner value in parallel,
cancelled in conductance by a noiseless negative one. The resistors of the
bias block are left silent. They act on the bias lines, which move both
outputs of an op-amp together.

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

The op-amp, the bias block and both switch cells are drawn by klayout.db
scripts, pass the kit's KLayout DRC deck and Magic's rules with no error,
and match their schematics in LVS. The sequencer is placed and routed by
the stock flow. The areas are listed below.

===============  ====================  ===========  ==================
Block            Size                  Area         Source
===============  ====================  ===========  ==================
nunrc_ota        168.8 x 281.5 um      47,510 um2   drawn, three used
nunrc_bias       174.8 x 630.1 um      110,110 um2  drawn
nunrc_switch     31.34 x 48.37 um      1,516 um2    drawn, six used
nunrc_bw_switch  24.66 x 56.48 um      1,393 um2    drawn, six used
nunrc_wake       46.53 x 46.53 um die  2,165 um2    routed by the flow
===============  ====================  ===========  ==================

The three op-amps, the bias block and the twelve switch cells cover
270,100 um2 before the filter's passives and wiring. The capacitor plates
alone add 15,500 um2 (two C1 and four of CA and CB) and the added
capacitors of the 0.5 MHz mode 15,800 um2, and the twelve filter resistors
about 680 um2 of poly.

The input pairs of the op-amp and of the replica are drawn as common
centroids in two rows, each in its own p-well over deep n-well with its
body on its tail. The folding sources and sinks are interdigitated with
end dummies. The series NMOS of each bandwidth switch sits in its own
p-well over deep n-well, and every series NMOS is drawn in fingers of
10 um. The filter's resistors and capacitors and the wiring between the
blocks are not drawn yet, and the filter is simulated with them as
netlists. The four drawn cells are shown below.

.. image:: nunrc_ota_layout.png

.. image:: nunrc_bias_layout.png

.. image:: nunrc_switch_layout.png

.. image:: nunrc_bw_switch_layout.png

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
