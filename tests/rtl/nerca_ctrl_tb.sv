// NERCA controller testbench

`timescale 1ns / 1ps

module nerca_ctrl_tb;

    localparam realtime HALF_PERIOD = 250ns;
    localparam int      CYCLES = 14;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'b0;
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

    nerca_ctrl dut (.*);

    wire [24:0] outputs = {valid, code, dac, cmp_clk, bot_n, bot_p, samp_n, samp_p, pix_rst, sel, col_rst};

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

    // Check the comparator clock edges
    always @(posedge cmp_clk) begin
        if ($realtime != last_fall || cycle < 7)
            fail($sformatf("cmp_clk rose outside the second half of cycles 7 to 14 (cycle %0d)", cycle));
    end

    always @(negedge cmp_clk) begin
        if (rst_n && $realtime != last_rise)
            fail("cmp_clk fell away from a rising clock edge");
    end

    // Form the DAC word on trial in search cycle k
    function automatic logic [7:0] search_level(int value, int k);
        int bit_index = CYCLES - k;
        return 8'((value >> (bit_index + 1)) << (bit_index + 1)) | 8'(1 << bit_index);
    endfunction

    // Check every line in cycle k, first (0) or second (1) half
    task automatic check_lines(int k, int half, int value, int last_code);
        logic [7:0] lines;
        logic [7:0] expected;
        logic [7:0] expected_dac;

        lines = {col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk};
        expected = {k == 1 || k == 5,
                    k == 2 || k == 6,
                    (k == 3 && half == 1) || k == 4,
                    k == 1 || k == 2,
                    k == 5 || k == 6,
                    k == 1 || k == 2,
                    k == 5 || k == 6,
                    k >= 7 && half == 1};
        expected_dac = k <= 6 ? 8'(last_code) : search_level(value, k);

        if ((^outputs) === 1'bx)
            fail($sformatf("unknown output in cycle %0d", k));
        if (lines !== expected)
            fail($sformatf("cycle %0d half %0d: col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk = %b, expected %b",
                           k, half, lines, expected));
        if (dac !== expected_dac)
            fail($sformatf("cycle %0d half %0d: dac %0d, expected %0d", k, half, dac, expected_dac));
        if (k > 1 && valid !== 1'b0)
            fail($sformatf("valid high in cycle %0d", k));
    endtask

    // Check the reset state
    task automatic check_reset(string when);
        if ((^outputs) === 1'bx)
            fail({"unknown output ", when});
        else if ({col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk} !== 8'b1000_0000
                 || dac !== 8'd0 || code !== 8'd0 || valid !== 1'b0)
            fail({"outputs not at their reset values ", when});
    endtask

    // Release reset in the low half of a clock cycle
    task automatic release_reset();
        @(negedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b1;
    endtask

    // Run a conversion and check the result of the one before it
    // code and valid are updated in cycle 1, so the previous conversion is tallied at the end
    // of that cycle. The first conversion after reset has nothing to tally.
    int sequence_errors = 0;

    task automatic convert(int value, int last_code, bit expect_valid, string last_item,
                           int stop_cycle = CYCLES);
        for (int k = 1; k <= stop_cycle; k++) begin
            @(posedge clk);
            cycle = k;
            if (k == 1)
                input_code = value;

            for (int half = 0; half < 2; half++) begin
                #(half == 0 ? HALF_PERIOD / 2 : HALF_PERIOD);
                check_lines(k, half, value, last_code);
                if (k == 1) begin
                    if (valid !== expect_valid)
                        fail($sformatf("valid %b in cycle 1 half %0d, expected %b", valid, half, expect_valid));
                    if (code !== 8'(last_code))
                        fail($sformatf("code %0d in cycle 1 half %0d, expected %0d", code, half, last_code));
                end
            end

            if (k == 1 && last_item != "") begin
                tally(last_item, errors + sequence_errors);
                errors = 0;
            end
        end
        sequence_errors = errors;
        errors = 0;
    endtask

    // Input codes, each converted once
    int codes[] = '{0, 255, 8, 127, 128, 1, 254, 85, 170, 64, 200, 37, 7, 248};

    initial begin
        int    last_code;
        bit    last_valid;
        string last_item;

        $timeformat(-9, 0, " ns", 0);
        $display("NERCA controller testbench, %0d input codes", codes.size());

        // Assert reset from the unknown power-up state and hold it across a few clock edges
        #10ns rst_n = 1'b0;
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
        convert(90, 0, 0, "");
        last_code = 90;
        last_valid = 0;
        last_item = "warm-up conversion of 90, no valid pulse";

        // Convert every input code
        foreach (codes[i]) begin
            convert(codes[i], last_code, last_valid, last_item);
            last_code = codes[i];
            last_valid = 1;
            last_item = $sformatf("conversion of %0d", codes[i]);
        end

        // Reset in the middle of a search
        convert(200, last_code, last_valid, last_item, 10);
        #(HALF_PERIOD / 5) rst_n = 1'b0;
        #1ps;
        check_reset("at once after reset asserted in a search");
        repeat (2) begin
            @(posedge clk) #1ns;
            check_reset("while held after a search");
        end
        tally("reset during a search", errors + sequence_errors);
        errors = 0;
        sequence_errors = 0;

        // Recover with a warm-up and one conversion
        release_reset();
        convert(33, 0, 0, "");
        convert(150, 33, 0, "warm-up conversion of 33 after reset, no valid pulse");
        convert(0, 150, 1, "conversion of 150 after reset", 1);

        // Stop rather than finish on a failure, so that vvp -N exits with 1
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
