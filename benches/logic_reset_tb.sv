// NERCA controller reset testbench

`timescale 1ns / 1ps

module logic_reset_tb;

    `include "logic_controller.svh"

    localparam int HELD_CYCLES = 4;
    localparam int CYCLES_BEFORE_SEARCH = 6;

    // Comparator output
    // While the bench is unsettled the decision steps through 0, x, 1 and z every 50 ns, the
    // unknown states included, since a comparator that has not been clocked holds no level.
    localparam logic [3:0] UNSETTLED_STATES = 4'b0x1z;

    bit unsettled = 1'b1;
    bit decision = 1'b0;

    initial
        for (int step = 0; ; step++) begin
            cmp_out = unsettled ? UNSETTLED_STATES[3 - step % 4] : decision;
            #50ns;
        end

    // Count unknown output bits
    int  unknowns = 0;
    bit  counting = 1'b0;

    task automatic tally();
        int bits = 0;
        foreach (outputs[i])
            bits += $isunknown(outputs[i]);
        if (bits > 0)
            $display("  unknown at %t: %0d output bits, up changed valid code dac and the lines %b",
                     $realtime, bits, outputs);
        unknowns += bits;
    endtask

    always @(clk)
        if (counting) begin
            #1ps;
            tally();
        end

    // Assert reset, hold it with the clock running, and count until the search would begin
    // The sensor's mode, threshold and frame-memory lines come from logic that shares this reset,
    // so they are unknown while it is asserted and defined from its release. The count stops
    // before cycle 7, whose decision depends on the comparator output.
    task automatic reset_window(string when, bit mode_after);
        string mode_name;

        mode_name = mode_after ? "motion" : "conversion";
        $display("logic reset: %s, %s mode after release", when, mode_name);
        rst_n = 1'b0;
        unsettled = 1'b1;
        motion = 1'bx;
        th = 4'bx;
        ref_code = 8'bx;
        #1ps tally();
        counting = 1'b1;
        repeat (HELD_CYCLES) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        motion = mode_after;
        th = 4'd4;
        ref_code = 8'd100;
        #1ps tally();
        repeat (CYCLES_BEFORE_SEARCH) @(posedge clk);
        #(PERIOD / 4);
        counting = 1'b0;
    endtask

    // Run into a search with a settled comparator, then reset in the middle of it
    // The comparator starts high, so the up trial of a motion conversion finds a change and its
    // search runs.
    task automatic reset_in_search(string when, bit mode_after);
        unsettled = 1'b0;
        decision = 1'b1;
        repeat (3) @(posedge clk);
        repeat (2) begin
            @(posedge cmp_clk) decision = ~decision;
        end
        #(PERIOD / 5) reset_window(when, mode_after);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Power up with rst_n unknown and assert it at 10 ns
        #10ns reset_window("power-up reset", 1'b0);

        // Reset in a search of each mode
        reset_in_search("reset in the middle of a search", 1'b1);
        reset_in_search("reset in the middle of a motion search", 1'b0);

        $display("logic reset: %0d unknown output bits", unknowns);
        $finish(0);
    end

endmodule
