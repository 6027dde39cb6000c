=======================================
Failure: common mode from a DC solution
=======================================

1. Symptom
==========

The cm_hold bench gave a 3-sigma spread of A3's output common mode of
-118.9 mV at slow over 32 samples, and the locked row's worst of 16 samples
was met at 98.1 mV. Rerun from a power-down release, the same draw gave
-132.7 mV for A3 at slow, and one slow sample (12) moved from 0.712 V to
0.849 V.

2. Cause
========

The bench started its transient on ngspice's DC solution with PD and
INT_SHORT already low. The DC solution of the running filter depends on
the solver's path. For that sample, the transient's initial solution
(dynamic gmin stepping) put A3's common mode at 0.712 V, while ``op`` on the
same netlist (true gmin stepping) and a release from power-down both gave
0.849 V. A transient that starts on a DC solution without a disturbance
stays there, even where that state is unstable, so the bench could neither
show the macro's real state nor a runaway. The same sample also showed that
a settle test of 1 mV over 2 us passes a mode that grows or decays with
tens of microseconds.

3. Fix
======

cm_hold now starts in power-down, as the macro does, releases PD and then
INT_SHORT 1.9 us later through the bench's edge cells, and checks every
2 us from 10 us on until every output common mode has moved less than
0.1 mV over 2 us (up to 80 us, after which the post-processing fails the
run). It then draws 0.1 uA more from each A3 output and fits the decay of
the common-mode response, which gives each sample's stability margin
(``nunrc/decay.py``). The benches that must start from ``op`` print each
output common mode and the replica's ROUT against TAP, so another solution
shows in their figures.
