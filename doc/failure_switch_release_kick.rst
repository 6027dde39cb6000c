==========================================
Failure: bias replica kick at release
==========================================

With the first nunrc_switch, whose gates switched in about 1 ns, the wake
bench at slow gave bias_start_us = 1.82 against the 1.5 us limit, although
the bias loop itself had settled within 0.6 us. The replica output jumped by
18 mV for about 10 ns at the moment INT_SHORT fell, and the 10 mV band of the
bias figure counted that as unsettled. The cause is the charge that six wide
pass devices inject into the virtual grounds when they turn off fast. A
slower INT_SHORT edge from the bench driver alone made no difference, but a
60 ns RC ramp on INT_SHORT brought the jump to 4.5 mV.

The fix is inside the switch. ENB is pulled up and ENG pulled down through
stacked long devices (2 x 0.42/8 um PMOS, 2 x 0.42/16 um NMOS), so each pass
device turns off on a ramp of 75 to 180 ns. Turn-on stays fast. With this
switch the same slow-corner run shows a jump of 1.8 mV. A single 0.42/20 um
NMOS in place of the stack made the operating point fail, and a 0.42/32 um
device has no model, so the stack is used.
