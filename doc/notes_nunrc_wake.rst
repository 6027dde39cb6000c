===================
nunrc_wake notes
===================

1. Design
=========

nunrc_wake holds the integrating capacitors shorted after a power-down
release until the bias loop has settled, and then releases them and asserts
READY. It is written in SystemVerilog (rtl/nunrc_wake.sv), synthesised onto
sky130_fd_sc_hd and clocked from the bench at 10 MHz.

PD acts asynchronously. Its rise sets INT_SHORT, clears READY and the cycle
counter, and presets both synchroniser flip-flops, so a PD pulse shorter than
a clock period, or one that arrives while CLK is stopped, still restarts a
full count. The fall of PD passes through the two-flop synchroniser. After
the second flop releases, INT_SHORT stays high for exactly COUNT cycles, and
then INT_SHORT falls and READY rises on the same clock edge. READY is the
inverse of INT_SHORT.

With COUNT = 16 at 10 MHz, READY rises 1.8 us after PD falls (two
synchroniser cycles and sixteen counted cycles, less the phase of the fall).

2. Pins
=======

The pins are listed below. All are 1.8 V CMOS on VDDA.

=========== ========= ============= ========= ==========
Corner  ipd_logic_ua  ipd_ua    ready_us
======= ============= ========= ==========
tt      0.071         0.072     1.80
slow    0.063         0.063     SLOWREADY
fast    0.149         1.07      FASTREADY
======= ============= ========= ==========

Here ipd_logic_ua is the sequencer's share of the power-down current,
ipd_ua the whole macro's VDDA current in power-down (both in uA), and
ready_us the time from the PD fall to the READY rise.

The sequencer's share in power-down is almost all the charging of the clock
gate's own CLK input (about 4 fF at 10 MHz), which the gate cannot remove.
