// -----------------------------------------------------------------------------
// nunrc_wake_tb.sv  Self-checking testbench of the wake sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps
`default_nettype none

module nunrc_wake_tb;

    localparam real PERIOD_NS       = 100.0;
    localparam real SAMPLE_NS       = 10.0;
    localparam int  AFTER_EDGES     = 4;
    localparam int  WATCHDOG_CYCLES = 4000;

    logic       CLK           = 1'b0;
    logic       PD            = 1'b0;
    logic [4:0] COUNT         = 5'd16;
    logic       clock_running = 1'b1;
    wire        INT_SHORT;
    wire        READY;

    int checks   = 0;
    int failures = 0;

    nunrc_wake dut (
        .CLK       (CLK),
        .PD        (PD),
        .COUNT     (COUNT),
        .INT_SHORT (INT_SHORT),
        .READY     (READY)
    );

    // -------------------------------------------------------------------------
    // Clock and watchdog
    // -------------------------------------------------------------------------
    // The clock stops at whichever level it holds when clock_running falls,
    // and restarts on the 50 ns grid.
    always #(PERIOD_NS / 2)
        if (clock_running)
            CLK = ~CLK;

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $fatal(1, "nunrc_wake_tb did not finish within %0d cycles", WATCHDOG_CYCLES);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    function automatic bit shorted();
        return INT_SHORT === 1'b1 && READY === 1'b0;
    endfunction

    function automatic bit released();
        return INT_SHORT === 1'b0 && READY === 1'b1;
    endfunction

    task automatic check(input string name, input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s (t %0.1f ns)", name, what, $realtime);
        end
    endtask

    task automatic check_asserted(input string name);
        #1;
        check(name, shorted(), $sformatf("INT_SHORT %b READY %b just after PD rose",
                                         INT_SHORT, READY));
    endtask

    // Called just after PD falls. Edge 2 must release the second synchroniser
    // flop, and INT_SHORT must fall exactly COUNT edges later.
    task automatic check_count(input string name);
        int expected;
        int release_edge;
        int fall_edge;
        int bad_edge;

        expected     = (COUNT == 0) ? 32 : COUNT;
        release_edge = 0;
        fall_edge    = 0;
        bad_edge     = 0;

        for (int edge_index = 1; edge_index <= 2 + expected + AFTER_EDGES; edge_index++) begin
            @(posedge CLK);
            #(SAMPLE_NS);
            if (release_edge == 0 && dut.release_sync[1] === 1'b0)
                release_edge = edge_index;
            if (fall_edge == 0 && !shorted())
                fall_edge = edge_index;
            if (fall_edge != 0 && !released() && bad_edge == 0)
                bad_edge = edge_index;
        end

        check(name, release_edge == 2,
              $sformatf("second synchroniser flop released on edge %0d, expected 2",
                        release_edge));
        check(name, fall_edge == 2 + expected,
              $sformatf("INT_SHORT fell on edge %0d, expected %0d", fall_edge, 2 + expected));
        check(name, bad_edge == 0,
              $sformatf("INT_SHORT %b READY %b on edge %0d, after the release",
                        INT_SHORT, READY, bad_edge));
        $display("case %-22s COUNT %2d  release edge %2d  INT_SHORT fell on edge %2d of %2d",
                 name, COUNT, release_edge, fall_edge, 2 + expected);
    endtask

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic power_down(input string name, input real hold_ns);
        PD = 1'b1;
        check_asserted(name);
        #(hold_ns);
    endtask

    task automatic release_at(input real phase_ns);
        @(posedge CLK);
        #(phase_ns);
        PD = 1'b0;
    endtask

    task automatic pulse(input string name, input real width_ns);
        PD = 1'b1;
        check_asserted(name);
        #(width_ns - 1);
        PD = 1'b0;
    endtask

    logic [4:0] counts [6] = '{5'd1, 5'd13, 5'd16, 5'd26, 5'd31, 5'd0};
    real        phases [5] = '{0.5, 25.0, 50.5, 75.0, 99.5};
    real        widths [2] = '{20.0, 60.0};
    string      name;

    initial begin
        #10;

        // exact count
        foreach (counts[i]) begin
            COUNT = counts[i];
            name  = $sformatf("count_%0d", COUNT);
            power_down(name, 300);
            release_at(30);
            check_count(name);
        end

        // PD pulse while READY is high
        COUNT = 16;
        foreach (widths[i]) begin
            name = $sformatf("pulse_%0dns_ready", int'(widths[i]));
            check(name, released(), "READY not high before the pulse");
            @(posedge CLK);
            #(i == 0 ? 60 : 20);
            pulse(name, widths[i]);
            check_count(name);
        end

        // PD pulse in the middle of a count
        foreach (widths[i]) begin
            name = $sformatf("pulse_%0dns_mid_count", int'(widths[i]));
            power_down(name, 300);
            release_at(30);
            repeat (10) @(posedge CLK);
            #(i == 0 ? 10 : 70);
            check(name, shorted(), "INT_SHORT not high before the pulse");
            pulse(name, widths[i]);
            check_count(name);
        end

        // PD with CLK stopped low, in the middle of a count
        name = "clock_stopped_low";
        power_down(name, 300);
        release_at(30);
        repeat (6) @(posedge CLK);
        @(negedge CLK);
        clock_running = 1'b0;
        #200;
        pulse(name, 100);
        #200;
        check(name, shorted() && CLK === 1'b0, "outputs moved while CLK was stopped");
        clock_running = 1'b1;
        check_count(name);

        // PD with CLK stopped high, READY high
        name = "clock_stopped_high";
        check(name, released(), "READY not high before the stop");
        @(posedge CLK);
        clock_running = 1'b0;
        #200;
        pulse(name, 100);
        #200;
        check(name, shorted() && CLK === 1'b1, "outputs moved while CLK was stopped");
        clock_running = 1'b1;
        check_count(name);

        // PD fall at several phases of CLK
        COUNT = 16;
        foreach (phases[i]) begin
            name = $sformatf("phase_%0.1fns", phases[i]);
            power_down(name, 300);
            release_at(phases[i]);
            check_count(name);
        end

        $display("summary nunrc_wake_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule

`default_nettype wire
