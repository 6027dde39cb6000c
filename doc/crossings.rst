==========================
NUNRC corner crossing runs
==========================

1. Runs
=======

The benches below were run once outside CI at the crossings that the
specification's ranges allow, on the schematic of commit c9b01e4 plus the
crossing configuration, with ``make crossings`` (``benches/crossings.toml``,
results in ``build/crossings/``). Each corner is named by its process,
supply, temperature and passives.

==================== ======= ====== ====== ===========
Corner               Process VDDA   Temp   Res and cap
==================== ======= ====== ====== ===========
hot_res_high         ss      1.62 V 125 C  high
cold_res_low         ff      1.98 V -40 C  low
fast_hot_low_supply  ff      1.62 V 125 C  low
slow_low_passives    ss      1.62 V -40 C  low
fast_high_passives   ff      1.98 V 125 C  high
==================== ======= ====== ====== ===========

cm_hold, noise, supply and powerdown were not run at the crossings.

2. Results
==========

The figures of each bench at each crossing are listed below. A figure in
bold misses its row.

========================  ============  ============  ===================  =================  ==================
Figure                    hot_res_high  cold_res_low  fast_hot_low_supply  slow_low_passives  fast_high_passives
========================  ============  ============  ===================  =================  ==================
ac.edge_mhz               0.715         1.260         1.123                1.324              **0.679**
ac.ripple_db              0.541         0.520         0.500                0.576              0.500
ac.atten_4mhz_db          46.8          31.6          34.1                 30.6               47.7
thd.thd_db                -67.3         -85.1         -53.7                -74.1              -77.2
thd.gain_db               -0.73         -0.70         -0.93                -0.64              -0.75
criterion.margin          4.30          5.75          7.13                 2.99               6.30
criterion.gmc_r           0.379         0.294         0.250                0.513              0.281
criterion.hold_ocm_mv     9.8           3.2           12.0                 10.3               2.0
criterion.rail_ocm_v      **0.411**     **0.311**     **0.423**            **0.309**          **0.411**
opamp_loop.pm_deg         58.1          61.9          64.2                 57.4               62.5
opamp_loop.ugf_mhz        167           256           178                  244                190
bias_loop.pm_deg          91.9          66.7          69.0                 86.1               76.4
wake.settle_us            4.60          3.34          3.61                 3.37               4.60
wake.bias_start_us        1.01          0.56          0.84                 0.85               0.91
wake.supply_start_us      0.56          0.49          0.52                 0.63               0.51
========================  ============  ============  ===================  =================  ==================

3. Open cases
=============

The passband edge falls to 0.679 MHz at fast_high_passives. The passives
alone give 0.717 MHz there, and the op-amps, whose gain with the filter load
is about 31 dB at 125 C, lower it by a further 5 %. At slow_low_passives the
edge is 1.324 MHz, so the two crossings span a ratio of 1.95 against the
window's 1.93. Recentring the design edge cannot meet both, and the op-amps'
shift at high temperature must come down first. The case is listed in
``signoff/pending``.

The bias loop first kept only 34.8 degrees at fast_hot_low_supply, where
its crossover rose to 8.1 MHz, because the error-amplifier half tails left
saturation at 1.62 V. The bias_loop, wake and criterion rows above were
rerun with half tails from VBN (doc/notes_nunrc_bias.rst), and the case is
now held at VDDA = 1.62 V at every corner by the row bias_loop_low_supply.
