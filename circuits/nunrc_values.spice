* ------------------------------------------------------------------------------
* nunrc_values.spice  filter resistor lengths and capacitor sides
* ------------------------------------------------------------------------------
* Lengths and sides in um. Resistors are res_high_po 0.69 um wide, about
* 471 Ohm/um x l + 0.52 kOhm at tt, and capacitors cap_mim_m3_1 at 2.0 fF/um2.

.param ru_l   = 73.21   $ RU, 35 kOhm at tt
.param rin_l  = 71.08   $ RU less the 1 kOhm source
.param rq_l   = 125.67  $ RQ = 1.706 RU, sets Q
.param rc_l   = 593.6   $ RC = 8 RU, A3 common-mode path
.param c1_w   = 60      $ C1 = 7.17 pF, real pole at 0.6265 of the edge
.param c1_l   = 59.71   $ ideal edge 1.01 MHz, centres the edge over the corner cube
.param cab_w  = 46      $ CA = CB = 4.19 pF, pair at 1.0689 of the edge
.param cab_l  = 45.55   $ ideal edge 1.01 MHz, centres the edge over the corner cube
