=========================================
Failure: passband edge spread over process
=========================================

1. Symptom
==========

The op-amps lowered the 0.5 dB edge by 5.9 to 7.3 % at every ff corner and
by 3.7 to 4.9 % at every ss corner. At ff, 1.98 V, 125 C with high passives
the edge fell to 0.679 MHz, and the two extreme crossings spanned a ratio of
1.95 against the window's 1.93, so no choice of the nominal edge could meet
both. The reset-configuration loop gain was about 31 dB at all four extreme
crossings, so DC gain did not explain it.

2. Cause
========

The output resistance of the op-amp fell from 122 kOhm at ss, -40 C to
52 kOhm at ff, 125 C, because the 0.15 um PMOS cascodes have a gm/gds of only
5 at ff, 125 C. Each integrator's output conductance, against RU, adds a loss
term that lowers the edge, and that term tripled from slow to fast. The
reset-configuration loop gain hid it, because the pair gm is higher at the
hot corner. The nodal model of ``nunrc/nodal.py`` fed with each corner's
measured figures (``opamp_figures`` bench) reproduced the shift, and making
only the output resistance infinite removed the process dependence.

3. Fix
======

The PMOS cascodes are 40/0.2, which raises the output resistance to 203 to
406 kOhm. A 0.16 pF MIM capacitor from each folding node to its output
(XCFFP, XCFFN) restores the phase margin that the longer cascode costs. The
shift is now -2.97 % at fast_high_passives and -2.77 % at slow_low_passives
on the schematic. The measurements are in ``doc/notes_nunrc_ota.rst``
(sections 4 and 7).
