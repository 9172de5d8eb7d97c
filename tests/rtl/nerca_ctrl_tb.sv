// NERCA controller testbench

`timescale 1ns / 1ps

module nerca_ctrl_tb;

    localparam realtime HALF_PERIOD = 250ns;
    localparam int      CONVERSION_CYCLES = 14;
    localparam int      MOTION_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'b0;
    logic       motion = 1'bx;
    logic [3:0] th = 4'bx;
    logic [7:0] ref_code = 8'bx;
    logic       col_rst;
    logic       sel;
    logic       pix_rst;
    logic       samp_p;
    logic       samp_n;
    logic       bot_p;
    logic       bot_n;
    logic       cmp_clk;
    logic [7:0] dac;
    logic [7:0] code;
    logic       valid;
    logic       changed;
    logic       up;

    nerca_ctrl dut (.*);

    wire [26:0] outputs = {up, changed, valid, code, dac, cmp_clk, bot_n, bot_p, samp_n, samp_p, pix_rst, sel, col_rst};

    // Bench clock, 2 MHz
    always #(HALF_PERIOD) clk = ~clk;

    // Comparator
    // The decision is latched on the rising edge of cmp_clk and held through precharge.
    // The trial bit stays when the input is at or above the DAC level.
    int input_code = 0;

    always @(posedge cmp_clk) cmp_out <= #20ns input_code >= dac;

    // Bookkeeping
    int      errors = 0;
    int      passed = 0;
    int      failed = 0;
    int      cycle = 0;
    int      pulses [1:MOTION_CYCLES];
    realtime last_rise = 0;
    realtime last_fall = 0;
    realtime last_sel_fall = 0;
    realtime last_samp_fall = 0;

    function automatic void fail(string what);
        errors++;
        $display("  FAIL at %t: %s", $realtime, what);
    endfunction

    function automatic void tally(string item, int item_errors);
        if (item_errors == 0) begin
            passed++;
            $display("ok   %s", item);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", item, item_errors);
        end
    endfunction

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(negedge sel) last_sel_fall = $realtime;
    always @(negedge samp_p) last_samp_fall = $realtime;

    // Check col_rst and sel after every change
    // The check waits 1 ps so that both lines have settled in the time step that moved them.
    always @(col_rst or sel) begin
        #1ps;
        if (col_rst !== 1'b0 && sel !== 1'b0)
            fail("col_rst and sel high together");
    end

    // Check sel and samp_p before the pixel reset
    always @(posedge pix_rst) begin
        if (sel !== 1'b0 || samp_p !== 1'b0)
            fail("pix_rst rose while sel or samp_p was high");
        else if ($realtime - last_sel_fall < HALF_PERIOD || $realtime - last_samp_fall < HALF_PERIOD)
            fail("pix_rst rose less than half a cycle after sel or samp_p fell");
    end

    // Check the comparator clock edges and count its pulses in each cycle
    always @(posedge cmp_clk) begin
        if ($realtime != last_fall || cycle < 7)
            fail($sformatf("cmp_clk rose outside the second half of cycles 7 to the last (cycle %0d)", cycle));
        if (cycle >= 1 && cycle <= MOTION_CYCLES)
            pulses[cycle]++;
    end

    always @(negedge cmp_clk) begin
        if (rst_n && $realtime != last_rise)
            fail("cmp_clk fell away from a rising clock edge");
    end

    // Result of the conversion before, shown through the next one
    bit    warm = 1'b0;
    bit    result_valid = 1'b0;
    int    result_code = 0;
    bit    result_changed = 1'b0;
    bit    result_up = 1'b0;
    int    held_dac = 0;
    string result_item = "";
    int    sequence_errors = 0;

    // Form the DAC word with bit b on trial
    function automatic logic [7:0] search_level(int value, int b);
        return 8'((value >> (b + 1)) << (b + 1)) | 8'(1 << b);
    endfunction

    // Check every line in cycle k, first (0) or second (1) half
    task automatic check_lines(int k, int half, bit pulse, int expected_dac);
        logic [7:0] lines;
        logic [7:0] expected;

        lines = {col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk};
        expected = {k == 1 || k == 5,
                    k == 2 || k == 6,
                    (k == 3 && half == 1) || k == 4,
                    k == 1 || k == 2,
                    k == 5 || k == 6,
                    k == 1 || k == 2,
                    k == 5 || k == 6,
                    pulse && half == 1};

        if ((^outputs) === 1'bx)
            fail($sformatf("unknown output in cycle %0d", k));
        if (lines !== expected)
            fail($sformatf("cycle %0d half %0d: col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk = %b, expected %b",
                           k, half, lines, expected));
        if (dac !== 8'(expected_dac))
            fail($sformatf("cycle %0d half %0d: dac %0d, expected %0d", k, half, dac, expected_dac));
    endtask

    // Check the previous result, held from the first edge through the whole conversion
    task automatic check_result(int k, int half);
        if (valid !== (k == 1 && result_valid))
            fail($sformatf("valid %b in cycle %0d half %0d, expected %b", valid, k, half, k == 1 && result_valid));
        if (code !== 8'(result_code))
            fail($sformatf("code %0d in cycle %0d half %0d, expected %0d", code, k, half, result_code));
        if ({changed, up} !== {result_changed, result_up})
            fail($sformatf("changed up = %b%b in cycle %0d half %0d, expected %b%b",
                           changed, up, k, half, result_changed, result_up));
    endtask

    // Check the reset state
    task automatic check_reset(string when);
        if ((^outputs) === 1'bx)
            fail({"unknown output ", when});
        else if ({col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk} !== 8'b1000_0000
                 || dac !== 8'd0 || code !== 8'd0 || valid !== 1'b0 || changed !== 1'b0 || up !== 1'b0)
            fail({"outputs not at their reset values ", when});
    endtask

    // Assert reset with the inputs unknown and forget the last result
    task automatic assert_reset();
        rst_n = 1'b0;
        motion = 1'bx;
        th = 4'bx;
        ref_code = 8'bx;
        warm = 1'b0;
        result_valid = 1'b0;
        result_code = 0;
        result_changed = 1'b0;
        result_up = 1'b0;
        held_dac = 0;
        result_item = "";
    endtask

    // Release reset in the low half of a clock cycle
    task automatic release_reset();
        @(negedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b1;
    endtask

    // Run a conversion and check the result of the one before it
    // code and valid are updated in cycle 1, so the previous conversion is tallied at the end
    // of that cycle. ref_code is driven only from late in cycle 6 to early in cycle 9, and
    // unsteady moves motion and th from cycle 2 on, which must act only from the next conversion.
    task automatic convert(string item, int value, bit motion_mode = 1'b0, int threshold = 0,
                           int reference = 0, int stop_cycle = 0, bit unsteady = 1'b0);
        int cycles;
        int up_level;
        int down_level;
        bit up_made;
        bit down_made;
        bit up_found;
        bit down_found;
        bit search;
        int up_dac;
        int down_dac;
        int expected_dac;
        bit pulse;

        cycles = motion_mode ? MOTION_CYCLES : CONVERSION_CYCLES;
        if (stop_cycle == 0)
            stop_cycle = cycles;

        // Expected trials and decisions
        up_level = reference + threshold + 1;
        down_level = reference - threshold;
        up_made = motion_mode && up_level <= 255;
        down_made = motion_mode && down_level >= 1;
        up_found = up_made && value >= up_level;
        down_found = down_made && value < down_level;
        search = !motion_mode || up_found || down_found;
        up_dac = up_made ? up_level : held_dac;
        down_dac = down_made ? down_level : up_dac;

        // Present the mode and threshold before the first edge
        motion = motion_mode;
        th = 4'(threshold);

        for (int k = 1; k <= stop_cycle; k++) begin
            @(posedge clk);
            cycle = k;
            if (k == 1) begin
                input_code = value;
                foreach (pulses[i])
                    pulses[i] = 0;
            end

            if (k <= 6)
                expected_dac = held_dac;
            else if (!motion_mode)
                expected_dac = search_level(value, CONVERSION_CYCLES - k);
            else if (k == 7)
                expected_dac = up_dac;
            else if (k == 8 || !search)
                expected_dac = down_dac;
            else
                expected_dac = search_level(value, MOTION_CYCLES - k);

            if (!motion_mode)
                pulse = k >= 7;
            else
                pulse = (k == 7 && up_made) || (k == 8 && down_made) || (k >= 9 && search);

            for (int half = 0; half < 2; half++) begin
                #(half == 0 ? HALF_PERIOD / 2 : HALF_PERIOD);
                check_lines(k, half, pulse, expected_dac);
                check_result(k, half);

                // Drive the frame memory's code around the two trials
                if (motion_mode && k == 6 && half == 1)
                    ref_code = 8'(reference);
                if (k == 9 && half == 0)
                    ref_code = 8'bx;

                // Leave the comparator on the level that a skipped trial would take as a change
                if (k == 7 && half == 0 && motion_mode && !up_made)
                    cmp_out = 1'b1;
                if (k == 8 && half == 0 && motion_mode && !down_made)
                    cmp_out = 1'b0;

                // Move the mode and threshold in the middle of the conversion
                if (unsteady && k == 2 && half == 0) begin
                    motion = !motion_mode;
                    th = ~4'(threshold);
                end
            end

            if (k == 1 && result_item != "") begin
                tally(result_item, errors + sequence_errors);
                errors = 0;
            end
        end

        // Count the comparator pulses of a whole conversion
        if (stop_cycle == cycles)
            for (int k = 1; k <= cycles; k++) begin
                pulse = motion_mode ? (k == 7 && up_made) || (k == 8 && down_made) || (k >= 9 && search)
                                    : k >= 7;
                if (pulses[k] != int'(pulse))
                    fail($sformatf("%0d cmp_clk pulses in cycle %0d, expected %0d", pulses[k], k, pulse));
            end

        sequence_errors = errors;
        errors = 0;

        // Keep the result for the next conversion
        result_valid = warm;
        warm = 1'b1;
        if (search)
            result_code = value;
        result_changed = up_found || down_found;
        result_up = up_found;
        held_dac = search ? value : down_dac;
        result_item = item;
    endtask

    // Motion conversion of value against the stored code reference and threshold
    task automatic compare(int value, int reference, int threshold, string what = "");
        int    up_level = reference + threshold + 1;
        int    down_level = reference - threshold;
        string outcome;

        if (up_level <= 255 && value >= up_level)
            outcome = "changed up";
        else if (down_level >= 1 && value < down_level)
            outcome = "changed down";
        else
            outcome = "unchanged";
        convert($sformatf("motion conversion of %0d, ref %0d, th %0d: %s%s", value, reference, threshold, outcome, what),
                value, 1'b1, threshold, reference);
    endtask

    // Reset in the middle of a search
    task automatic reset_in_search(string item);
        #(HALF_PERIOD / 5) assert_reset();
        #1ps;
        check_reset("at once after reset asserted in a search");
        repeat (2) begin
            @(posedge clk) #1ns;
            check_reset("while held after a search");
        end
        tally(item, errors + sequence_errors);
        errors = 0;
        sequence_errors = 0;
    endtask

    // Input codes, each converted once
    int codes[] = '{0, 255, 8, 127, 128, 1, 254, 85, 170, 64, 200, 37, 7, 248};

    // Motion inputs against ref 100 and th 4
    int near_reference[] = '{102, 104, 96, 105, 106, 110, 95, 94, 255, 0};

    // Trials outside the codes, as reference, threshold and input
    int outside[] = '{255, 0, 255,  255, 0, 254,  250, 15, 255,  250, 15, 234,
                      240, 15, 255,  239, 15, 255,  0, 0, 0,  0, 0, 1,
                      5, 15, 0,  5, 15, 20,  5, 15, 21,  15, 15, 0,
                      16, 15, 0,  1, 0, 0,  1, 0, 1,  0, 15, 0};

    // Alternating modes, as a converted code, then a motion input and its threshold
    int alternating[] = '{60, 61, 2,  61, 70, 2,  70, 50, 2,  50, 50, 0,  49, 48, 0};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("NERCA controller testbench, %0d conversion and %0d motion inputs",
                 codes.size(), near_reference.size() + outside.size() / 3);

        // Assert reset from the unknown power-up state and hold it across a few clock edges
        #10ns assert_reset();
        #90ns;
        check_reset("before the first clock edge");
        repeat (3) begin
            @(posedge clk) #1ns;
            check_reset("with the clock running");
        end
        tally("reset values", errors);
        errors = 0;

        // Run the warm-up conversion, whose result comes without a valid pulse
        release_reset();
        convert("warm-up conversion of 90, no valid pulse", 90);

        // Convert every input code
        foreach (codes[i])
            convert($sformatf("conversion of %0d", codes[i]), codes[i]);

        // Compare inputs with a stored code, the unchanged ones keeping the last code
        foreach (near_reference[i])
            compare(near_reference[i], 100, 4);

        // Skip the trials that fall outside the codes
        for (int i = 0; i < outside.size(); i += 3)
            compare(outside[i + 2], outside[i], outside[i + 1]);

        // Move motion and th in the middle of each mode
        convert("conversion of 77, motion and th moved in its middle", 77, 1'b0, 0, 0, 0, 1'b1);
        convert("motion conversion of 110, ref 77, th 4: changed up, motion and th moved in its middle",
                110, 1'b1, 4, 77, 0, 1'b1);
        convert("motion conversion of 111, ref 110, th 4: unchanged, motion and th moved in its middle",
                111, 1'b1, 4, 110, 0, 1'b1);
        convert("conversion of 30 after a motion conversion", 30);

        // Alternate the modes at every conversion
        for (int i = 0; i < alternating.size(); i += 3) begin
            convert($sformatf("conversion of %0d, modes alternating", alternating[i]), alternating[i]);
            compare(alternating[i + 1], alternating[i], alternating[i + 2], ", modes alternating");
        end

        // Reset in the middle of a search
        convert("", 200, 1'b0, 0, 0, 10);
        reset_in_search("reset during a search");

        // Recover with a warm-up and one conversion
        release_reset();
        convert("warm-up conversion of 33 after reset, no valid pulse", 33);
        convert("conversion of 150 after reset", 150);

        // Reset in the middle of a motion search
        convert("", 200, 1'b1, 4, 150, 12);
        reset_in_search("reset during a motion search");

        // Recover with a motion warm-up, then alternate
        release_reset();
        convert("warm-up motion conversion of 40 after reset, no valid pulse", 40, 1'b1, 4, 100);
        convert("conversion of 41 after a motion warm-up", 41);
        compare(41, 41, 1);
        convert("", 0, 1'b0, 0, 0, 1);

        // Stop rather than finish on a failure, so that vvp -N exits with 1
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
