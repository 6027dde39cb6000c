=====================================
Failure: switch PMOS punch-through
=====================================

The first nunrc_switch used L = 0.15 um for every device. With EN low and the
full supply across it, the 10 um pass PMOS leaked 1.8 uA at ff, 1.98 V, 125 C,
and the inverter PMOS of every switch drew about 0.15 uA in power-down at the
same corner. The cause is punch-through of the minimum-length pfet_01v8 at
high drain voltage and temperature. Both PMOS devices now use L = 0.35 um,
which brings the off leakage to 0.49 nA with the full supply across the
switch and 0.17 nA of supply current per switch at the fast corner.
