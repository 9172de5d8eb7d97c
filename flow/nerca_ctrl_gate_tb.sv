// NERCA controller gate-level activity bench

`timescale 1ns / 1ps

module nerca_ctrl_gate_tb;

    localparam realtime HALF_PERIOD = 250ns;
    localparam int      CYCLES = 14;
    localparam int      MEASURED = 2;

    // Decisions of every conversion, most significant first
    localparam logic [7:0] DECISIONS = 8'b1010_0110;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'b0;
    logic       samp_p;
    logic       cmp_clk;
    logic [7:0] code;
    logic       valid;

    // Leave open the lines that the bench does not read, since the dump holds their activity
    nerca_ctrl dut (
        .clk, .rst_n, .cmp_out, .samp_p, .cmp_clk, .code, .valid,
        .col_rst(), .sel(), .pix_rst(), .samp_n(), .bot_p(), .bot_n(), .dac()
    );

    // Bench clock, 2 MHz
    always #(HALF_PERIOD) clk = ~clk;

    // Comparator
    // Each rise of cmp_clk takes the next decision of the pattern, which starts again with
    // every conversion's first sample.
    int decision = 0;

    always @(posedge samp_p) decision = 0;

    always @(posedge cmp_clk) begin
        cmp_out <= #20ns DECISIONS[7 - decision];
        decision = decision + 1;
    end

    string   vcd;
    realtime first_edge;
    realtime window_start;
    int      errors = 0;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("gate bench: no +vcd=FILE given");
            $fatal(1);
        end

        // Assert reset from the unknown power-up state, release it in a low half
        // A falling edge of rst_n is needed, since an initialiser makes none in Icarus.
        #10ns rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b1;

        // Run the warm-up conversion and one more, so that the measured one starts with a
        // valid pulse as every later conversion does
        @(posedge clk);
        first_edge = $realtime;
        $display("gate bench: conversions start at %0t", first_edge);
        window_start = first_edge + (MEASURED * CYCLES * 2 - 0.5) * HALF_PERIOD;
        #(window_start - $realtime);

        // Dump one conversion, a quarter cycle before its first edge to as far before the next
        // one's, so that no edge falls on either end of the window
        $dumpfile(vcd);
        $dumpvars(2, dut);
        #(HALF_PERIOD);
        if (code !== DECISIONS || valid !== 1'b1) begin
            $display("gate bench: code %b valid %b after the second conversion, expected %b and 1",
                     code, valid, DECISIONS);
            errors++;
        end
        #(CYCLES * 2 * HALF_PERIOD - HALF_PERIOD);
        $dumpflush;

        $display("gate bench: window %0t to %0t", window_start, $realtime);
        if (errors != 0)
            $fatal(1);
        $finish(0);
    end

endmodule
