==========================
NUNRC corner crossing runs
==========================

1. Runs
=======

Sections 1 to 3 record the design before A3's common-mode path. Section 4
records the run on the present design. The short benches were run once outside CI at the crossings that the
specification's ranges allow, with ``make crossings``
(``benches/crossings.toml``, log in ``build/crossings/crossings.log``), on
the circuits of commit 5cb5c86. nunrc_ota and nunrc_bias were extracted
from their drawing (capacitance only), and nunrc_switch, the filter's
passives and wiring and the sequencer stayed netlists. Each corner is named
by its process, supply, temperature and passives.

==================== ======= ====== ====== ===========
Corner               Process VDDA   Temp   Res and cap
==================== ======= ====== ====== ===========
hot_res_high         ss      1.62 V 125 C  high
cold_res_low         ff      1.98 V -40 C  low
fast_hot_low_supply  ff      1.62 V 125 C  low
slow_low_passives    ss      1.62 V -40 C  low
fast_high_passives   ff      1.98 V 125 C  high
==================== ======= ====== ====== ===========

The crossing configuration holds every row of ``signoff/nunrc.toml`` and
two rows of its own: wake-up at COUNT 13, and wake-up with two fixed-seed
mismatch draws. cm_hold, noise, supply and powerdown were not run at the
crossings.

2. Results
==========

The figures of each bench at each crossing are listed below. Every one of
the 18 rows was met at every crossing.

=========================  ============  ============  ===================  =================  ==================
Figure                     hot_res_high  cold_res_low  fast_hot_low_supply  slow_low_passives  fast_high_passives
=========================  ============  ============  ===================  =================  ==================
ac.edge_mhz                0.727         1.300         1.181                1.342              0.707
ac.ripple_db               0.604         0.616         0.638                0.627              0.580
ac.atten_4mhz_db           46.7          31.3          33.8                 30.5               47.5
thd.thd_db                 -82.2         -85.4         -80.1                -73.8              -88.3
thd.gain_db                -0.67         -0.58         -0.68                -0.60              -0.60
criterion.margin           4.08          5.18          6.37                 2.92               5.61
criterion.gmc_r            0.371         0.296         0.248                0.500              0.282
criterion.hold_ocm_mv      8.7           3.1           8.9                  9.9                1.9
criterion.rail_ocm_v       0.221         0.110         0.225                0.125              0.217
opamp_loop.pm_deg          58.4          58.0          61.5                 55.9               62.0
opamp_loop.ugf_mhz         135           210           151                  193                159
bias_loop.pm_deg           81.6          62.5          62.6                 77.3               72.3
opamp_loop_a3.pm_deg       88.8          70.6          76.5                 60.7               72.8
wake.settle_us             4.59          3.32          3.59                 3.37               4.58
wake.settle_us (COUNT 13)  4.29          3.02          3.29                 3.07               4.28
wake.settle_us (COUNT 26)  5.59          4.32          4.59                 4.37               5.58
wake.bias_start_us         1.02          0.75          0.87                 0.91               1.05
wake.supply_start_us       0.63          0.52          0.55                 0.70               0.53
=========================  ============  ============  ===================  =================  ==================

The mismatch draws of wake gave a settling time within 0.01 us of the
nominal run at every crossing, and at most 4.60 us (hot_res_high).

The opamp_loop_a3 bench (A3 in the reset configuration with R4, the
output wiring and the ADC load) was added after that run and was run once
at the five crossings with ``signoff sim benches/crossings.toml
opamp_loop_a3`` on the same circuits. Its row holds at every crossing.

3. Close cases
==============

The passband edge is 0.707 MHz at fast_high_passives and 1.342 MHz at
slow_low_passives, within 1 % of either end of the window. The op-amps now
lower the edge by nearly the same 3 % at both, so the remaining spread is
that of the passives. The stopband attenuation at slow_low_passives is
30.5 dB against 30 dB, and the op-amp phase margin there is 55.9 degrees
against 55. The outside-bound common mode ends 0.225 V from VDDA at
fast_hot_low_supply against 0.25 V.

The earlier crossing run on the first schematic (commit c9b01e4) missed the
edge at fast_high_passives (0.679 MHz), the bias loop at
fast_hot_low_supply (34.8 degrees) and the outside-bound common mode at
every crossing. Their repairs are in ``doc/failure_edge_output_resistance.rst``,
``doc/failure_bias_loop_low_supply.rst``, ``doc/failure_outside_run_input.rst``
and ``doc/failure_upper_swing.rst``.

4. Run with A3's common-mode path
=================================

After A3's common-mode path and the 1 % smaller capacitors, ``make
crossings`` was run again on the circuits of commit a78336f, with the core
extracted. It now runs the criterion, thd and wake benches only
(``benches/crossings.toml``), because ac, the three op-amp loops and the
bias loop run at all 16 corners of the process, supply, temperature and
passive cube in every CI run (``signoff/nunrc_crossings.toml``). Every row
was met at every crossing. The figures are listed below.

=========================  ============  ============  ===================  =================  ==================
Figure                     hot_res_high  cold_res_low  fast_hot_low_supply  slow_low_passives  fast_high_passives
=========================  ============  ============  ===================  =================  ==================
thd.thd_db                 -81.6         -85.0         -79.6                -73.2              -87.6
thd.gain_db                -0.70         -0.62         -0.73                -0.63              -0.63
criterion.margin           9.84          12.6          15.8                 6.89               13.9
criterion.gmc_r            0.371         0.296         0.248                0.500              0.282
criterion.hold_ocm_mv      8.6           3.1           8.8                  9.8                1.9
criterion.rail_ocm_v       0.219         0.123         0.227                0.128              0.220
criterion.outside_run_us   202           150           213                  82                 314
wake.settle_us             4.57          3.31          3.58                 3.36               4.56
wake.settle_us (COUNT 13)  4.27          3.01          3.28                 3.06               4.26
wake.settle_us (COUNT 26)  5.57          4.31          4.58                 4.36               5.56
wake.bias_start_us         1.02          0.75          0.87                 0.91               1.05
wake.supply_start_us       0.63          0.52          0.55                 0.70               0.53
=========================  ============  ============  ===================  =================  ==================

The two mismatch draws of wake settled within 0.01 us of the nominal run
at every crossing, and at most in 4.58 us (hot_res_high). The criterion
margin rose from 2.92 to 6.89 at slow_low_passives. The outside-bound
common mode ends 0.227 V from a rail at fast_hot_low_supply against 0.25 V,
which is the closest case. The cube configuration's ac run before the final
CI run gave an edge of 0.703 MHz at ff, 1.62 V, 125 C with high passives
and 1.346 MHz at ss, 1.98 V, -40 C with low passives, and a least
attenuation at 4 MHz of 30.2 dB at the latter.
