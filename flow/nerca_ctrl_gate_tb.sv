// NERCA controller gate-level activity bench

`timescale 1ns / 1ps

module nerca_ctrl_gate_tb;

    localparam realtime HALF_PERIOD = 250ns;
    localparam int      CYCLES = 14;
    localparam int      MOTION_CYCLES = 16;

    // Decisions of every conversion, most significant first
    localparam logic [7:0] DECISIONS = 8'b1010_0110;

    // Stored code and threshold of the motion conversions
    // Both trials are made, and the bench's comparator rejects both, so the pixel is static.
    localparam logic [7:0] REFERENCE = DECISIONS;
    localparam logic [3:0] THRESHOLD = 4'd4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'b0;
    logic       motion = 1'b0;
    logic       samp_p;
    logic       cmp_clk;
    logic [7:0] code;
    logic       valid;
    logic       changed;
    logic       up;

    // Leave open the lines that the bench does not read, since the dump holds their activity
    nerca_ctrl dut (
        .clk, .rst_n, .cmp_out, .motion, .th(THRESHOLD), .ref_code(REFERENCE),
        .samp_p, .cmp_clk, .code, .valid, .changed, .up,
        .col_rst(), .sel(), .pix_rst(), .samp_n(), .bot_p(), .bot_n(), .dac()
    );

    // Bench clock, 2 MHz
    always #(HALF_PERIOD) clk = ~clk;

    // Comparator
    // Each rise of cmp_clk takes the next decision, counted from every conversion's first
    // sample. A motion conversion rejects its up trial and accepts its down trial, which
    // reports no change.
    int  decision = 0;
    int  pulses = 0;
    logic motion_now = 1'b0;

    always @(posedge samp_p) begin
        decision = 0;
        motion_now = motion;
    end

    always @(posedge cmp_clk) begin
        if (motion_now)
            cmp_out <= #20ns decision == 1;
        else
            cmp_out <= #20ns DECISIONS[7 - decision];
        decision = decision + 1;
        pulses = pulses + 1;
    end

    string   vcd;
    string   window;
    realtime first_edge;
    realtime window_start;
    realtime window_end;
    int      window_cycles;
    int      expected_pulses;
    int      errors = 0;

    // Check the result published at the first edge of a conversion
    task automatic check_result(input string after, input logic expect_changed);
        if (code !== DECISIONS || valid !== 1'b1 || changed !== expect_changed || up !== 1'b0) begin
            $display("gate bench: after the %s, code %b valid %b changed %b up %b, expected %b 1 %b 0",
                     after, code, valid, changed, up, DECISIONS, expect_changed);
            errors++;
        end
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd) || !$value$plusargs("window=%s", window)) begin
            $display("gate bench: give +vcd=FILE and +window=conversion or +window=motion");
            $fatal(1);
        end
        if (window != "conversion" && window != "motion") begin
            $display("gate bench: unknown window %s", window);
            $fatal(1);
        end

        // Assert reset from the unknown power-up state, release it in a low half
        // A falling edge of rst_n is needed, since an initialiser makes none in Icarus.
        #10ns rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        // Run the warm-up conversion, then conversions 2 and 3, then motion conversions 4 and 5
        // The measured conversion is the third and the measured motion conversion the fifth,
        // so that each follows one of its own kind.
        @(posedge clk);
        first_edge = $realtime;
        $display("gate bench: conversions start at %0t", first_edge);
        if (window == "conversion") begin
            window_start = first_edge + (2 * CYCLES * 2 - 0.5) * HALF_PERIOD;
            window_cycles = CYCLES;
            expected_pulses = 8;
        end else begin
            window_start = first_edge + (3 * CYCLES * 2 + MOTION_CYCLES * 2 - 0.5) * HALF_PERIOD;
            window_cycles = MOTION_CYCLES;
            expected_pulses = 2;
        end
        window_end = window_start + window_cycles * 2 * HALF_PERIOD;

        // Switch to motion mode in the low half before the fourth conversion
        // The change falls after the conversion window closes and 150 ns after the falling
        // edge, within the input delay of the constraints.
        if (window == "motion") begin
            #(first_edge + 3 * CYCLES * 2 * HALF_PERIOD - 100ns - $realtime);
            motion = 1'b1;
        end
        #(window_start - $realtime);

        // Dump one conversion, a quarter cycle before its first edge to as far before the next
        // one's, so that no edge falls on either end of the window
        $dumpfile(vcd);
        $dumpvars(2, dut);
        pulses = 0;
        #(HALF_PERIOD);
        check_result(window == "conversion" ? "second conversion" : "first motion conversion",
                     1'b0);
        #(window_end - $realtime);
        $dumpflush;

        if (pulses != expected_pulses) begin
            $display("gate bench: %0d comparator clock pulses in the %s window, expected %0d",
                     pulses, window, expected_pulses);
            errors++;
        end
        $display("gate bench: %s window %0t to %0t, %0d comparator clock pulses",
                 window, window_start, $realtime, pulses);
        if (errors != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
