=========================================
Failure: co-simulated sequencer at time 0
=========================================

In the first d_cosim runs with PD already high at time 0, INT_SHORT and
READY stayed low for the whole run. The Icarus model of nunrc_wake sets its
flip-flops on a rising edge of PD, and a level that is present when the
simulation starts gives no edge, so the flops stayed unknown. The transistor
netlist of the same design has level-sensitive set and reset inputs and did
not show the problem.

The wake bench now holds the sequencer's digital PD input low for the first
nanosecond (PD gated by a power-up signal through a d_and), which gives the
model the rising edge that a real power-up gives. The analog PD pin of the
filter is high from time 0.
