// -----------------------------------------------------------------------------
// nunrc_wake_power_up_tb.sv  Wake sequencer power-up with PD high
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module nunrc_wake_power_up_tb;

    localparam real PERIOD_NS       = 100.0;
    localparam real SETTLE_NS       = 10.0;   // cell unit delays carry PD through
    localparam real STEP_NS         = 5.0;
    localparam real RELEASE_NS      = 1030.0;
    localparam int  LAST_EDGE       = 2 + 32 + 4;
    localparam int  WATCHDOG_CYCLES = 100;
    localparam int  UNITS           = 3;

    // COUNT of each unit, unit 0 in the low bits
    localparam logic [5*UNITS-1:0] COUNTS = {5'd0, 5'd16, 5'd1};

    // PD is high from time zero with no edge, as it is when the supply comes
    // up, and the flops start unknown.
    logic             CLK = 1'b0;
    logic             PD  = 1'b1;
    wire  [UNITS-1:0] INT_SHORT;
    wire  [UNITS-1:0] READY;

    int checks   = 0;
    int failures = 0;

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
        $fatal(1, "nunrc_wake_power_up_tb did not finish within %0d cycles", WATCHDOG_CYCLES);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    function automatic bit shorted(input int unit);
        return INT_SHORT[unit] === 1'b1 && READY[unit] === 1'b0;
    endfunction

    function automatic bit released(input int unit);
        return INT_SHORT[unit] === 1'b0 && READY[unit] === 1'b1;
    endfunction

    task automatic check(input int unit, input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL power_up COUNT %0d: %s", COUNTS[5*unit +: 5], what);
        end
    endtask

    int    early_sample [UNITS];
    int    fall_edge    [UNITS];
    int    bad_edge     [UNITS];
    string early_state  [UNITS];
    string bad_state    [UNITS];

    initial begin
        foreach (early_sample[unit]) begin
            early_sample[unit] = 0;
            fall_edge[unit]    = 0;
            bad_edge[unit]     = 0;
        end

        // PD high
        #(SETTLE_NS);
        while ($realtime < RELEASE_NS) begin
            foreach (early_sample[unit])
                if (early_sample[unit] == 0 && !shorted(unit)) begin
                    early_sample[unit] = int'($realtime);
                    early_state[unit]  = $sformatf("INT_SHORT %b READY %b",
                                                   INT_SHORT[unit], READY[unit]);
                end
            #(STEP_NS);
        end

        // first PD fall, between rising edges
        PD = 1'b0;
        for (int edge_index = 1; edge_index <= LAST_EDGE; edge_index++) begin
            @(posedge CLK);
            #(SETTLE_NS);
            foreach (fall_edge[unit]) begin
                if (fall_edge[unit] == 0 && !shorted(unit))
                    fall_edge[unit] = edge_index;
                if (fall_edge[unit] != 0 && !released(unit) && bad_edge[unit] == 0) begin
                    bad_edge[unit]  = edge_index;
                    bad_state[unit] = $sformatf("INT_SHORT %b READY %b",
                                                INT_SHORT[unit], READY[unit]);
                end
            end
        end

        foreach (fall_edge[unit]) begin
            int expected;
            expected = 2 + ((COUNTS[5*unit +: 5] == 0) ? 32 : COUNTS[5*unit +: 5]);
            check(unit, early_sample[unit] == 0,
                  $sformatf("%s at %0d ns with PD high", early_state[unit], early_sample[unit]));
            check(unit, fall_edge[unit] == expected,
                  $sformatf("short ended on edge %0d after the PD fall, expected %0d",
                            fall_edge[unit], expected));
            check(unit, bad_edge[unit] == 0,
                  $sformatf("%s on edge %0d, after the short ended", bad_state[unit],
                            bad_edge[unit]));
            $display("case power_up COUNT %2d  shorted with PD high %-3s  short ended on edge %2d of %2d",
                     COUNTS[5*unit +: 5], early_sample[unit] == 0 ? "yes" : "no",
                     fall_edge[unit], expected);
        end

        $display("summary nunrc_wake_power_up_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule

`default_nettype wire
