// NERCA controller and model testbench

`timescale 1ns / 1ps

module logic_model_tb;

    `include "logic_controller.svh"

    localparam int  CYCLES = 14;
    localparam real VREFP = 0.5;
    localparam real VREFN = 0.0;
    localparam real LSB = (VREFP - VREFN) / 256;
    localparam real PEDESTAL = 8;

    real pd = 0.0;

    nerca_model model (.*);

    // Bookkeeping
    int      failures = 0;
    int      started = 0;
    int      reports [];
    realtime valid_rose = -1;
    realtime sel_low_since = 0;
    realtime samp_p_low_since = 0;
    realtime overlap_start [2] = '{-1, -1};
    bit      checking = 1'b0;

    function automatic void fail(string reason);
        failures++;
        $display("  FAIL at %t: %s", $realtime, reason);
    endfunction

    // Conversions
    // Each is given by its reset level and the code position x = (V_R - V_S) / LSB + 8 that
    // sets its signal level. Conversion 0 is the warm-up.
    string names [$];
    real   reset_levels [$];
    real   positions [$];

    task automatic add(string name, real reset_level, real position);
        names.push_back(name);
        reset_levels.push_back(reset_level);
        positions.push_back(position);
    endtask

    task automatic add_edge(int upper_code, real reset_level);
        string edge_name = $sformatf("the %0d/%0d edge", upper_code - 1, upper_code);
        add({"half an LSB below ", edge_name}, reset_level, upper_code - 0.5);
        add({"half an LSB above ", edge_name}, reset_level, upper_code + 0.5);
    endtask

    function automatic real signal_level(int index);
        return reset_levels[index] - (positions[index] - PEDESTAL) * LSB;
    endfunction

    // Ideal transfer, from the two levels alone
    function automatic int expected_code(real reset_level, real signal_level);
        real position = (reset_level - signal_level) / LSB + PEDESTAL;
        if (position == $floor(position))
            fail($sformatf("input at x = %g lies on a code edge", position));
        if (position < 0.0)
            return 0;
        if (position > 255.0)
            return 255;
        return int'($floor(position));
    endfunction

    // Drive the photodiode as each array starts to sample
    always @(posedge samp_p) begin
        started++;
        if (started <= names.size())
            pd = signal_level(started - 1);
    end

    always @(posedge samp_n)
        if (started >= 1 && started <= names.size())
            pd = reset_levels[started - 1];

    // Check the code at each valid pulse
    // code and valid change at the rising edge that starts the next conversion, so both are
    // read at the falling edge, when conversion started - 2 is the one reported.
    always @(negedge clk) begin
        int index;
        int expected;

        index = started - 2;
        if (checking && $isunknown(outputs))
            fail($sformatf("unknown controller output %b", outputs));

        if (checking && valid === 1'b1) begin
            if (index == 0)
                fail("valid pulse for the warm-up conversion");
            else if (index < 0 || index >= names.size())
                fail("valid pulse with no conversion to report");
            else begin
                reports[index]++;
                expected = expected_code(reset_levels[index], signal_level(index));
                if (reports[index] > 1)
                    fail($sformatf("valid high again for conversion %0d", index));
                else begin
                    $display("logic model: conversion %0d, %s: code %0d", index, names[index], code);
                    if (code !== 8'(expected))
                        fail($sformatf("conversion %0d: code %0d, expected %0d", index, code, expected));
                end
            end
        end
    end

    // Check the valid pulse width
    always @(posedge valid) valid_rose = $realtime;

    always @(negedge valid)
        if (checking && valid_rose >= 0 && $realtime - valid_rose != PERIOD)
            fail($sformatf("valid pulse %0t long", $realtime - valid_rose));

    // Check that sel and samp_p fell before the pixel reset rises
    // The wait of 1 ps lets every line moved in this time step settle first.
    always @(sel) sel_low_since = sel === 1'b0 ? $realtime : -1;
    always @(samp_p) samp_p_low_since = samp_p === 1'b0 ? $realtime : -1;

    always @(posedge pix_rst) begin
        realtime rose;

        rose = $realtime;
        #1ps;
        if (checking && (sel_low_since < 0 || sel_low_since >= rose))
            fail("pix_rst rose while sel was high or as it fell");
        if (checking && (samp_p_low_since < 0 || samp_p_low_since >= rose))
            fail("pix_rst rose while samp_p was high or as it fell");
    end

    // Check lines that must never be high together
    // A pair judged high together within one time step is the handover at a clock edge, so only
    // an overlap that lasts into a later time step fails.
    function automatic void watch_pair(int pair, string lines, logic first, logic second);
        bit both = first === 1'b1 && second === 1'b1;
        if (both && overlap_start[pair] < 0)
            overlap_start[pair] = $realtime;
        else if (!both && overlap_start[pair] >= 0) begin
            if (checking && $realtime > overlap_start[pair])
                fail($sformatf("%s high together from %0t", lines, overlap_start[pair]));
            overlap_start[pair] = -1;
        end
    endfunction

    always @(col_rst, sel) watch_pair(0, "col_rst and sel", col_rst, sel);
    always @(samp_p, samp_n) watch_pair(1, "samp_p and samp_n", samp_p, samp_n);

    initial begin
        int measured;

        $timeformat(-9, 3, " ns", 0);

        // Warm-up, far outside the range, and dark
        // The dark input carries a quarter LSB of swing, because zero swing lies exactly on the
        // 7/8 edge, where the comparator rejects the tie.
        add("warm-up", 1.2, 100.5);
        add("far below dark", 1.2, -40.3);
        add("far above full scale", 1.3, 366.7);
        add("dark", 1.1, 8.25);
        add("far below dark after full scale", 1.3, -12.6);

        // Code edges over the range, at several reset levels
        add_edge(1, 1.0);
        add_edge(2, 1.2);
        add_edge(9, 1.1);
        add_edge(31, 1.3);
        add_edge(64, 1.0);
        add_edge(100, 1.25);
        add_edge(127, 1.2);
        add_edge(128, 1.1);
        add_edge(129, 1.3);
        add_edge(170, 1.0);
        add_edge(213, 1.15);
        add_edge(240, 1.3);
        add_edge(254, 1.2);
        add_edge(255, 1.25);
        add("full scale after a low code", 1.3, 260.4);

        measured = names.size() - 1;
        reports = new[names.size()];
        $display("logic model: %0d conversions with ideal parameters after the warm-up", measured);

        // Assert reset from the unknown power-up state, then release it in a low clock half
        #10ns rst_n = 1'b0;
        #1ps checking = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Run every conversion and the first cycle of the one after
        repeat (CYCLES * names.size() + 1) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);

        // Account for every conversion
        if (started != names.size() + 1)
            fail($sformatf("%0d conversions started, expected %0d", started, names.size() + 1));
        for (int index = 1; index <= measured; index++)
            if (reports[index] == 0)
                fail($sformatf("no valid pulse for conversion %0d, %s", index, names[index]));
        foreach (overlap_start[pair])
            if (overlap_start[pair] >= 0)
                fail($sformatf("overlap from %0t still open at the end", overlap_start[pair]));

        $display("logic model: %0d failed checks", failures);
        $finish(0);
    end

endmodule
