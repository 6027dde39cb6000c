===============================
nunrc_ota and nunrc_bias layout
===============================

1. Design
=========

``layout/nunrc_core.py`` draws the op-amp (nunrc_ota) and the bias block
(nunrc_bias) as two cells with klayout.db, from the kit's layers. It is run
by ``make layout``, which writes ``build/gds/nunrc_ota.gds`` and
``build/gds/nunrc_bias.gds``. The GDS is built and never committed. Every
device size is in one table at the top of the script, which mirrors the
schematic, and the script checks each drawn width against it.

Transistors are drawn as rows of fingers with their contacts, well and
substrate taps. Resistors are straight res_high_po segments joined in
first metal, and capacitors are cap_mim_m3_1 rectangles with their top
plate on fourth metal. Each net runs on a labelled third-metal spine at the
left of the cell, and the devices reach it on second-metal tracks. Ports
are labelled on the spines in each cell's top, and TAP, ROUT, EAOUT and
TRIMG are labelled in nunrc_bias as well, because the bias_loop testbench
probes them.

2. Matching
===========

The matching structures of the two cells are listed below.

=========================  ==================================================
Devices                    Structure
=========================  ==================================================
XMINP, XMINN               common centroid in two rows (A6 B12 A6 over
                           B6 A12 B6 units), end dummies, own p-well over deep
                           n-well with the body on TAIL
XMRIN, XMRIN2              the same, body on RTAIL
XMFOLDP, XMFOLDN           interdigitated in two rows (PNNP over NPPN), end
                           dummies
XMBP, XMRFOLD, XMRFOLD2    interdigitated in four rows, end dummies
XMSINKP, XMSINKN           interdigitated (PNNP), end dummies
XMTAIL, XMBN, XMRTAIL      rows of 25 um fingers, the sinks' finger size
XMEAP, XMEAN               each in its own p-well over deep n-well, body on
                           its source
XMEALD, XMEALO             interdigitated
=========================  ==================================================

Only VSSA taps the substrate. Every deep n-well is ringed by n-well tied to
VDDA.

3. Drawing rules met by construction
====================================

Every diffusion must lie within 15 um of a tap (latch-up rules LU.2 and
LU.3), so PMOS fingers are at most 15 um wide. The folding sources and the
VBP diode are therefore 15 um fingers in the schematic too.

The drains of the folding sources, the sinks and their replicas are
contacted to first metal only at the top 0.7 um of each finger, which keeps
the high-impedance folding nodes light. Their few uA run along the
diffusion, and that resistance is not in the capacitance-only extraction.
The sources of the input pair keep local interconnect along the whole
finger.

4. Results
==========

The figures below come from ``signoff run signoff/nunrc_core.toml`` (DRC,
LVS and area) and from ``signoff extract`` (node capacitance) of the
drawing at the commit that adds this note.

=====================  ===============  ===============
Figure                 nunrc_ota        nunrc_bias
=====================  ===============  ===============
Size (um)              168.8 x 281.5    174.8 x 630.1
Area (um2)             47510            110110
DRC errors (KLayout)   0                0
DRC errors (Magic)     0                0
LVS                    match            match
=====================  ===============  ===============

The folding nodes extracted at 66 and 69 fF of wiring with the first
240/3 folding sources, against the 65 fF that the schematic was sized
with. With the 600/3 folding sources the rows are longer, and FOLDP and
FOLDN extract at 103 and 106 fF. The op-amp still keeps 56.8 degrees at
slow extracted (opamp_loop bench). TAIL extracts at 430 fF, where the
schematic estimate was 15 fF, because 230 fF of it is the p-well to deep
n-well junction. The outputs carry 42 and 44 fF.

The planted fault ``tests/faults/mim_top_via.patch`` leaves out the third
via on each MIM top plate, and LVS of nunrc_bias fails with it.
