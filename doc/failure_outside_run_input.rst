=====================================
Failure: outside-bound run with input
=====================================

1. Symptom
==========

The criterion bench's outside-bound transient reported the output common
mode 0.31 to 0.41 V from a rail at every corner, and at fast it was still
rising when the 8-constant run ended (1.54 V at 172 us, settling near
1.584 V from about 230 us).

2. Cause
========

The outside run kept the +0.4 V differential DC input of the inside run.
A3's outputs then stayed 0.4 V apart, so their common mode could not come
within 0.2 V of a rail while the op-amp still worked. The run length was a
fixed number of growth time constants, and the seed of the growth is only
about a millivolt, so the runaway had not finished at fast.

3. Fix
======

The outside run has the source at its common mode with no differential
input. It lasts at least 8 growth time constants and is doubled until A3's
common mode moves less than 5 mV over the last two of them, and a run that
cannot settle within 600 us fails (``nunrc/criterion_bench.py``, tests in
``tests/test_criterion_bench.py``). The runaway now ends 0.16 V from the
rail at tt and 0.13 V at slow. At fast it stopped 0.36 V from VDDA, where the
folding sources leave saturation, which is the subject of
``doc/failure_upper_swing.rst``.
