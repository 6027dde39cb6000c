================================
Failure: drawn rules of the core
================================

1. Symptom
==========

The first drawing of nunrc_ota failed Magic's latch-up rules (LU.2 and
LU.3) on the 30 um fingers of the folding sources and the VBP diode. Later,
when the error-amplifier pair of nunrc_bias was given two deep n-wells of
its own, both DRC decks reported deep n-well spacing below 6.3 um (dnwell.2
in KLayout, dnwell.3 in Magic) between those wells and the replica pair's.

2. Cause
========

Every diffusion must lie within 15 um of a tap, and a 30 um finger tapped
along one edge leaves its far end 30 um away. The deep n-wells were placed
with the ordinary well gap of 5 um, but the spacing counts from deep n-well
to deep n-well inside the n-well rings.

3. Fix
======

PMOS fingers are at most 15 um wide, and the schematic uses the same
finger count, so the folding sources are 600/3 in 40 fingers. Deep n-wells
are placed 6 um apart outside their rings (``DNW_GAP`` in
``layout/nunrc_core.py``). Both cells pass DRC in both decks.
