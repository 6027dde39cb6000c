// -----------------------------------------------------------------------------
// nunrc_wake.sv  Integrator short and ready sequencer
// -----------------------------------------------------------------------------
//
// Notes
//   COUNT is supported from 13 to 26 at a 10 MHz CLK and must be static while
//   PD is low. It is not clamped. INT_SHORT falls exactly COUNT gated clock
//   cycles after the second synchroniser flop releases, and COUNT = 0 gives
//   32 cycles.
//
//   The flops have no power-on reset. PD must be held high until VDDA is in
//   range, because PD is the only thing that puts the flops in a known state.
//
//   The clock is stopped while PD is high and again once READY is high, so
//   the flops draw only leakage in power-down and make no switching noise
//   while the filter runs. A rise of PD restarts the sequence whether or not
//   CLK is running.

`timescale 1ns / 1ps
`default_nettype none

module nunrc_wake (
    input  wire       CLK,
    input  wire       PD,
    input  wire [4:0] COUNT,
    output wire       INT_SHORT,
    output wire       READY
);

    logic       gated_clock;
    logic       clock_enable;
    logic [1:0] release_sync;
    logic [4:0] cycles;
    logic       short_state;

    // clock gate
    assign clock_enable = ~PD & short_state;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );
`else
    logic enable_latch;

    always_latch
        if (!CLK)
            enable_latch = clock_enable;

    assign gated_clock = CLK & enable_latch;
`endif

    // PD fall synchroniser
    // Both flops are preset by PD, so a PD pulse shorter than a clock period
    // still restarts the count. The first flop may go metastable on the
    // first gated edge after PD falls, and the second one resolves it.
    always_ff @(posedge gated_clock or posedge PD)
        if (PD)
            release_sync <= 2'b11;
        else
            release_sync <= {release_sync[0], 1'b0};

    // short counter
    always_ff @(posedge gated_clock or posedge PD)
        if (PD) begin
            cycles      <= 5'd0;
            short_state <= 1'b1;
        end else if (!release_sync[1] && short_state) begin
            if (cycles + 5'd1 == COUNT)
                short_state <= 1'b0;
            else
                cycles <= cycles + 5'd1;
        end

    // outputs
    assign INT_SHORT = short_state;
    assign READY     = ~short_state;

endmodule

`default_nettype wire
