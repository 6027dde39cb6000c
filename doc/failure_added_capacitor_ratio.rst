=======================================
Failure: added capacitors at 0.9 of C
=======================================

1. Symptom
==========

With each added capacitor at 0.9 of its base capacitor, as first planned,
the 0.5 MHz edge over the corner cube ran from 0.369 MHz at ff, 1.98 V,
125 C, passives high to 0.698 MHz at ss, 1.62 V, -40 C, passives low. The
upper end is outside the mode's window of 0.35 to 0.675 MHz, and the 2 MHz
attenuation at that corner was 28.75 dB against 30 dB. These figures are
from ``signoff sim`` of the ac bench at bw = 1 over the cube, with the core
extracted and the switch cells from their netlists. The run folders were not
kept.

2. Cause
========

The ratio of 0.9 came from the plan's nodal estimate, in which the
op-amps' finite loaded gain lowered the 0.5 MHz edge 7 to 10 % against 4 to
5 % at 1 MHz. On the transistor filter, and on the model fed with each
corner's measured op-amp figures, the two shifts are almost equal. At tt the transistor filter gives 0.971 MHz with BW low and
0.4846 MHz with BW high and the capacitors at 0.984, which is 0.499 of the
first edge against the ideal 0.504. With 0.9 the mode's edge therefore sat
about 4 % above the centre of its window.

3. Second symptom
=================

With 0.984 the mode's edge ran from 0.351 to 0.670 MHz over the cube once
the switch cells were drawn, but the 2 MHz attenuation at the two fastest
corners (ss, -40 C, passives low, at 1.62 and 1.98 V) was 29.98 and
29.92 dB against 30 dB. At 1 MHz the op-amps' excess phase raises the
pair's Q, so the ripple measures 0.55 to 0.61 dB and the roll-off is a
little steeper, while at 0.5 MHz that lift is gone and the ripple is
exactly 0.50 dB. The window and the attenuation row together left no room
for the cube's spread of 1.91 to 1 in edge.

4. Fix
======

The added capacitors lift the pair's Q by 2 % themselves, with
CA + CAX = 1.04 (CB + CBX), so that the mode's response has the same shape
as the 1 MHz mode's. All three are then scaled together to centre the edge:
C1X = 1.016 C1 (7.26 pF), CAX = 1.057 CA (4.42 pF) and CBX = 0.977 CB
(4.08 pF). The base capacitors were cut by 0.25 % at the same time to
recentre the 1 MHz edge, which the drawn switches had moved down by 0.3 %.
Over the 16 corners of the cube the edge then runs from 0.353 to
0.673 MHz with 0.56 to 0.59 dB of ripple and at least 30.28 dB at 2 MHz,
and from 0.702 to 1.343 MHz with BW low (the corner-cube configuration in
the CI run of commit 1fbffa2, every drawn cell extracted).
