// -----------------------------------------------------------------------------
// nunrc_wake_reset_tb.sv  Unknown-output test of the wake sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module nunrc_wake_reset_tb;

    localparam real PERIOD_NS       = 100.0;
    localparam real STEP_NS         = 5.0;
    localparam real ASSERT_NS       = 253.0;
    localparam int  SPAN_CYCLES     = 40;
    localparam int  WATCHDOG_CYCLES = 400;
    localparam int  UNITS           = 5;

    // COUNT of each unit, unit 0 in the low bits
    localparam logic [5*UNITS-1:0] COUNTS = {5'd0, 5'd26, 5'd16, 5'd13, 5'd1};

    // PD starts low so that the flops are unknown and clocked before the
    // first assertion.
    logic             CLK      = 1'b0;
    logic             PD       = 1'b0;
    logic             sampling = 1'b0;
    wire  [UNITS-1:0] INT_SHORT;
    wire  [UNITS-1:0] READY;

    int samples = 0;
    int unknown = 0;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        nunrc_wake dut (
            .CLK       (CLK),
            .PD        (PD),
            .COUNT     (COUNTS[5*unit +: 5]),
            .INT_SHORT (INT_SHORT[unit]),
            .READY     (READY[unit])
        );
    end

    // -------------------------------------------------------------------------
    // Clock and watchdog
    // -------------------------------------------------------------------------
    always #(PERIOD_NS / 2) CLK = ~CLK;

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $fatal(1, "nunrc_wake_reset_tb did not finish within %0d cycles", WATCHDOG_CYCLES);
    end

    // -------------------------------------------------------------------------
    // Sampler
    // -------------------------------------------------------------------------
    // Samples fall 1 ns after a multiple of 5 ns, so never on a CLK edge.
    initial begin
        wait (sampling);
        #1;
        forever begin
            for (int unit = 0; unit < UNITS; unit++) begin
                samples += 2;
                if ($isunknown(INT_SHORT[unit]) || $isunknown(READY[unit])) begin
                    if (unknown < 10)
                        $display("FAIL reset COUNT %0d: INT_SHORT %b READY %b at %0.1f ns",
                                 COUNTS[5*unit +: 5], INT_SHORT[unit], READY[unit],
                                 $realtime);
                    unknown += $isunknown(INT_SHORT[unit]) + $isunknown(READY[unit]);
                end
            end
            #(STEP_NS);
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    initial begin
        // first assertion, CLK running
        #(ASSERT_NS);
        PD       = 1'b1;
        sampling = 1'b1;
        #1000;

        // release and a full count at every COUNT
        @(posedge CLK);
        #30 PD = 1'b0;
        repeat (SPAN_CYCLES) @(posedge CLK);

        // short pulse while READY is high
        #60 PD = 1'b1;
        #20 PD = 1'b0;
        repeat (10) @(posedge CLK);

        // longer pulse in the middle of a count
        #70 PD = 1'b1;
        #60 PD = 1'b0;
        repeat (SPAN_CYCLES) @(posedge CLK);

        $display("summary nunrc_wake_reset_tb samples %0d unknown %0d", samples, unknown);
        $finish;
    end

endmodule

`default_nettype wire
