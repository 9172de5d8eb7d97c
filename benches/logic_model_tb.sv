// NERCA controller and model testbench

`timescale 1ns / 1ps

module logic_model_tb;

    `include "logic_controller.svh"

    localparam int  CONVERSION_CYCLES = 14;
    localparam int  MOTION_CYCLES = 16;
    localparam real VREFP = 0.5;
    localparam real VREFN = 0.0;
    localparam real LSB = (VREFP - VREFN) / 256;
    localparam real PEDESTAL = 8;

    // Stored codes at both range ends and inside, and the thresholds of each
    int motion_references [] = '{0, 1, 5, 100, 128, 240, 254, 255};
    int motion_thresholds [] = '{0, 1, 4, 15};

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
    // sets its signal level, and a motion conversion also by its stored code and threshold.
    // Conversion 0 is the warm-up.
    string names [$];
    real   reset_levels [$];
    real   positions [$];
    bit    modes [$];
    int    references [$];
    int    thresholds [$];

    task automatic add_conversion(string name, real reset_level, real position, bit motion_mode,
                                  int reference, int threshold);
        names.push_back(name);
        reset_levels.push_back(reset_level);
        positions.push_back(position);
        modes.push_back(motion_mode);
        references.push_back(reference);
        thresholds.push_back(threshold);
    endtask

    task automatic add(string name, real reset_level, real position);
        add_conversion(name, reset_level, position, 1'b0, 0, 0);
    endtask

    task automatic add_motion(string name, real reset_level, real position, int reference, int threshold);
        add_conversion($sformatf("ref %0d, th %0d, %s", reference, threshold, name),
                       reset_level, position, 1'b1, reference, threshold);
    endtask

    task automatic add_edge(int upper_code, real reset_level);
        string edge_name = $sformatf("the %0d/%0d edge", upper_code - 1, upper_code);
        add({"half an LSB below ", edge_name}, reset_level, upper_code - 0.5);
        add({"half an LSB above ", edge_name}, reset_level, upper_code + 0.5);
    endtask

    // Place inputs either side of both thresholds, or at the range end where a trial is not made
    task automatic add_thresholds(int reference, int threshold, real reset_level);
        int up_level = reference + threshold + 1;
        int down_level = reference - threshold;

        if (up_level <= 255) begin
            add_motion("half an LSB below the up threshold", reset_level, up_level - 0.5, reference, threshold);
            add_motion("half an LSB above the up threshold", reset_level, up_level + 0.5, reference, threshold);
        end else begin
            add_motion("full scale, no up trial", reset_level, 255.5, reference, threshold);
            add_motion("far above full scale, no up trial", reset_level, 290.3, reference, threshold);
        end

        if (down_level >= 1) begin
            add_motion("half an LSB above the down threshold", reset_level, down_level + 0.5, reference, threshold);
            add_motion("half an LSB below the down threshold", reset_level, down_level - 0.5, reference, threshold);
        end else begin
            add_motion("dark, no down trial", reset_level, 0.5, reference, threshold);
            add_motion("far below dark, no down trial", reset_level, -20.3, reference, threshold);
        end
    endtask

    // Convert, then compare the same pixel with the code just stored
    task automatic add_alternating(real position, real motion_position, int threshold, real reset_level);
        int stored = ideal_code(position);
        add($sformatf("modes alternating, x = %g", position), reset_level, position);
        add_motion($sformatf("modes alternating, x = %g", motion_position), reset_level, motion_position,
                   stored, threshold);
    endtask

    function automatic real signal_level(int index);
        return reset_levels[index] - (positions[index] - PEDESTAL) * LSB;
    endfunction

    // Ideal code at a code position
    function automatic int ideal_code(real position);
        if (position < 0.0)
            return 0;
        if (position > 255.0)
            return 255;
        return int'($floor(position));
    endfunction

    // Ideal transfer, from the two levels alone
    function automatic int expected_code(real reset_level, real signal_level);
        real position = (reset_level - signal_level) / LSB + PEDESTAL;
        if (position == $floor(position))
            fail($sformatf("input at x = %g lies on a code edge", position));
        return ideal_code(position);
    endfunction

    // Expected results, in order, since an unchanged motion result keeps the code before it
    int expected_codes [];
    bit expected_changed [];
    bit expected_up [];

    task automatic expect_results();
        int held = 0;

        expected_codes = new[names.size()];
        expected_changed = new[names.size()];
        expected_up = new[names.size()];
        foreach (names[index]) begin
            int model_code = expected_code(reset_levels[index], signal_level(index));
            int up_level = references[index] + thresholds[index] + 1;
            int down_level = references[index] - thresholds[index];

            expected_up[index] = modes[index] && model_code >= up_level;
            expected_changed[index] = modes[index] && (model_code >= up_level || model_code <= down_level - 1);
            if (!modes[index] || expected_changed[index])
                held = model_code;
            expected_codes[index] = held;
        end
    endtask

    // Drive the photodiode as each array starts to sample
    always @(posedge samp_p) begin
        started++;
        if (started <= names.size())
            pd = signal_level(started - 1);
    end

    always @(posedge samp_n)
        if (started >= 1 && started <= names.size())
            pd = reset_levels[started - 1];

    // Present the frame memory's code for this conversion, and the next conversion's mode
    // The first edge of a conversion has taken its mode and threshold when samp_p rises, so the
    // next ones are set a quarter cycle later.
    always @(posedge samp_p) begin
        #(PERIOD / 4);
        if (started <= names.size())
            ref_code = 8'(references[started - 1]);
        if (started < names.size()) begin
            motion = modes[started];
            th = 4'(thresholds[started]);
        end
    end

    // Check the result at each valid pulse
    // The results change at the rising edge that starts the next conversion, so they are read at
    // the falling edge, when conversion started - 2 is the one reported.
    always @(negedge clk) begin
        int    index;
        string kind;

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
                if (reports[index] > 1)
                    fail($sformatf("valid high again for conversion %0d", index));
                else begin
                    kind = modes[index] ? "motion conversion" : "conversion";
                    $display("logic model: %s %0d, %s: code %0d, changed %b, up %b",
                             kind, index, names[index], code, changed, up);
                    if (code !== 8'(expected_codes[index]))
                        fail($sformatf("conversion %0d: code %0d, expected %0d", index, code, expected_codes[index]));
                    if (changed !== expected_changed[index] || up !== expected_up[index])
                        fail($sformatf("conversion %0d: changed %b and up %b, expected %b and %b",
                                       index, changed, up, expected_changed[index], expected_up[index]));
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
        int motion_conversions;
        int cycles;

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

        // Motion thresholds at the range ends and inside, for each threshold
        foreach (motion_references[i])
            foreach (motion_thresholds[j])
                add_thresholds(motion_references[i], motion_thresholds[j], 1.0 + 0.1 * ((i + j) % 4));

        // A change of mode at every conversion, each motion conversion against the code before it
        add_alternating(120.3, 125.5, 4, 1.1);
        add_alternating(125.5, 120.5, 4, 1.2);
        add_alternating(119.7, 115.5, 4, 1.0);
        add_alternating(119.7, 123.5, 4, 1.3);
        add_alternating(30.6, 31.5, 1, 1.2);
        add_alternating(31.5, 32.5, 0, 1.1);
        add_alternating(254.5, 255.5, 0, 1.25);
        add_alternating(255.5, 240.5, 15, 1.0);
        add_alternating(0.6, 1.5, 1, 1.3);
        add_alternating(1.5, 0.5, 0, 1.2);

        expect_results();
        reports = new[names.size()];
        motion_conversions = 0;
        cycles = 0;
        foreach (modes[index]) begin
            motion_conversions += modes[index];
            cycles += modes[index] ? MOTION_CYCLES : CONVERSION_CYCLES;
        end
        $display("logic model: %0d conversions and %0d motion conversions with ideal parameters after the warm-up",
                 names.size() - 1 - motion_conversions, motion_conversions);

        // Assert reset from the unknown power-up state, then release it in a low clock half
        #10ns rst_n = 1'b0;
        #1ps checking = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        motion = modes[0];
        th = 4'(thresholds[0]);

        // Run every conversion and the first cycle of the one after
        repeat (cycles + 1) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);

        // Account for every conversion
        if (started != names.size() + 1)
            fail($sformatf("%0d conversions started, expected %0d", started, names.size() + 1));
        for (int index = 1; index < names.size(); index++)
            if (reports[index] == 0)
                fail($sformatf("no valid pulse for conversion %0d, %s", index, names[index]));
        foreach (overlap_start[pair])
            if (overlap_start[pair] >= 0)
                fail($sformatf("overlap from %0t still open at the end", overlap_start[pair]));

        $display("logic model: %0d failed checks", failures);
        $finish(0);
    end

endmodule
