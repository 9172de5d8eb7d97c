// NERCA model ramp testbench

`timescale 1ns / 1ps

module nerca_model_ramp_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out;
    logic       col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, cmp_clk;
    logic [7:0] dac;
    logic [7:0] code;
    logic       valid;
    real        pd;

    real        signal_levels[$];
    real        reset_levels[$];
    int         conversion = -1;
    int         published = 0;
    int         codes_file;

    nerca_ctrl controller (
        .clk, .rst_n, .cmp_out, .motion(1'b0), .th(4'd0), .ref_code(8'd0), .changed(), .up(), .col_rst, .sel, .pix_rst, .samp_p, .samp_n,
        .bot_p, .bot_n, .cmp_clk, .dac, .code, .valid
    );

    nerca_model channel (
        .pd, .col_rst, .sel, .pix_rst, .samp_p, .samp_n, .bot_p, .bot_n,
        .cmp_clk, .dac, .cmp_out
    );

    always #250 clk = ~clk;

    // Read the photodiode levels, one conversion a line
    initial begin
        string inputs_path;
        string codes_path;
        int    inputs_file;
        int    fields;
        real   signal_level;
        real   reset_level;

        if (!$value$plusargs("inputs=%s", inputs_path) || !$value$plusargs("codes=%s", codes_path))
            $fatal(1, "ramp: give +inputs=FILE and +codes=FILE");
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0)
            $fatal(1, "ramp: cannot read %s", inputs_path);
        while (!$feof(inputs_file)) begin
            fields = $fscanf(inputs_file, " %f %f", signal_level, reset_level);
            if (fields == 2) begin
                signal_levels.push_back(signal_level);
                reset_levels.push_back(reset_level);
            end else if (fields > 0 || !$feof(inputs_file)) begin
                $fatal(1, "ramp: line %0d of %s is garbled", signal_levels.size() + 1, inputs_path);
            end
        end
        $fclose(inputs_file);
        if (signal_levels.size() == 0)
            $fatal(1, "ramp: %s holds no levels", inputs_path);
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "ramp: cannot write %s", codes_path);
        pd = reset_levels[0];

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    end

    // Present each conversion's levels, the first one twice for the warm-up
    always @(posedge samp_p) begin
        conversion = conversion + 1;
        pd = signal_levels[conversion == 0 ? 0 : conversion - 1];
    end

    always @(posedge samp_n)
        pd = reset_levels[conversion == 0 ? 0 : conversion - 1];

    // Write each published code, and stop after the last
    always @(posedge clk) begin
        if (valid) begin
            $fdisplay(codes_file, "%0d", code);
            published = published + 1;
            if (published == signal_levels.size()) begin
                $fclose(codes_file);
                $display("ramp: %0d conversions", published);
                $finish;
            end
        end
    end

endmodule
