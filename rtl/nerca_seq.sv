// NERCA conversion sequencer

`timescale 1ns / 1ps

module nerca_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       motion,
    input  logic [3:0] th,
    output logic       col_rst,
    output logic       sel,
    output logic       pix_rst,
    output logic       samp_p,
    output logic       samp_n,
    output logic       bot_p,
    output logic       bot_n,
    output logic       cmp_clk,
    output logic       mode,
    output logic [3:0] threshold,
    output logic       load,
    output logic       up_trial,
    output logic       down_trial,
    output logic [7:0] bit_clock,
    output logic       trial_clock,
    output logic       flag_clock,
    output logic       result_clock,
    output logic       valid
);

    localparam int unsigned CONVERSION_CYCLES = 14;
    localparam int unsigned MOTION_CYCLES = 16;
    localparam int unsigned LOAD_CYCLE = 6;
    localparam int unsigned UP_CYCLE = 7;
    localparam int unsigned DOWN_CYCLE = 8;

    // Cycle 0 is the reset state, and conversions run from cycle 1 to the last back to back
    logic [4:0] cycle;
    logic [4:0] next_cycle;
    logic       first_edge;
    logic       next_mode;
    logic [4:0] first_search;
    logic       reset_window;
    logic       reset_late;
    logic       cmp_rise;
    logic       cmp_fall;
    logic       warm;
    logic [7:0] trial;
    logic [7:0] bit_enable;

    // Advance the cycle count
    assign first_edge = cycle == 5'd0
                     || cycle == (mode ? 5'(MOTION_CYCLES) : 5'(CONVERSION_CYCLES));
    assign next_cycle = first_edge ? 5'd1 : cycle + 5'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 5'd0;
        else
            cycle <= next_cycle;
    end

    // Take the mode and the threshold at the first edge of a conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode      <= 1'b0;
            threshold <= 4'd0;
        end else if (first_edge) begin
            mode      <= motion;
            threshold <= th;
        end
    end

    assign next_mode = first_edge ? motion : mode;
    assign first_search = next_mode ? 5'(DOWN_CYCLE + 1) : 5'(UP_CYCLE);

    // Register the switch lines from the coming cycle
    // col_rst resets high so that the column stays grounded while the controller is held.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            col_rst      <= 1'b1;
            sel          <= 1'b0;
            samp_p       <= 1'b0;
            bot_p        <= 1'b0;
            samp_n       <= 1'b0;
            bot_n        <= 1'b0;
            reset_window <= 1'b0;
        end else begin
            col_rst      <= next_cycle == 5'd1 || next_cycle == 5'd5;
            sel          <= next_cycle == 5'd2 || next_cycle == 5'd6;
            samp_p       <= next_cycle == 5'd1 || next_cycle == 5'd2;
            bot_p        <= next_cycle == 5'd1 || next_cycle == 5'd2;
            samp_n       <= next_cycle == 5'd5 || next_cycle == 5'd6;
            bot_n        <= next_cycle == 5'd5 || next_cycle == 5'd6;
            reset_window <= next_cycle == 5'd3 || next_cycle == 5'd4;
        end
    end

    // Delay the pixel reset by half a cycle
    // The pixel reset must not conduct before sel and samp_p have fallen at the start of
    // cycle 3, so it rises on the falling edge and ends with the window at the end of cycle 4.
    // Only one input of the AND changes at any edge, so the output has no glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_late <= 1'b0;
        else
            reset_late <= reset_window;
    end

    assign pix_rst = reset_window & reset_late;

    // Clock the comparators in the second half of every cycle from 7 to the last
    // A falling-edge flop and a rising-edge flop toggle in turn and their XOR forms the
    // clock, so each edge of cmp_clk comes from one flop and no gate sees two inputs move.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_rise <= 1'b0;
        else
            cmp_rise <= cycle >= 5'(UP_CYCLE) ? ~cmp_fall : cmp_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_fall <= 1'b0;
        else
            cmp_fall <= cmp_rise;
    end

    assign cmp_clk = cmp_rise ^ cmp_fall;

    // Mark the columns' steps, each high through the cycle that it names
    // load ends cycle 6, where every column sets its first trial.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            load       <= 1'b0;
            up_trial   <= 1'b0;
            down_trial <= 1'b0;
        end else begin
            load       <= next_cycle == 5'(LOAD_CYCLE);
            up_trial   <= next_mode && next_cycle == 5'(UP_CYCLE);
            down_trial <= next_mode && next_cycle == 5'(DOWN_CYCLE);
        end
    end

    // Step the bit on trial through the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trial <= 8'd0;
        else if (next_cycle == first_search)
            trial <= 8'b1000_0000;
        else
            trial <= trial >> 1;
    end

    // Gate the columns' register clocks
    // Each clock pulses only at the edges that can change its registers, and every column
    // shares it, so the gates cost a column little. Search bit i is set where the search starts
    // or where bit i + 1 is resolved, and resolved at the end of its own trial. The motion trial
    // register takes both trial codes, the search flag is decided at the load edge and after
    // the down trial, and the result is taken with the last bit.
    assign bit_enable = {8{load}} | trial | (trial >> 1);

    for (genvar i = 0; i < 8; i++) begin : bit_gates
        nerca_clock_gate gate (.clk, .enable(bit_enable[i]), .gated(bit_clock[i]));
    end

    nerca_clock_gate trial_gate (.clk, .enable((mode && load) || up_trial), .gated(trial_clock));
    nerca_clock_gate flag_gate (.clk, .enable(load || down_trial), .gated(flag_clock));
    nerca_clock_gate result_gate (.clk, .enable(trial[0]), .gated(result_clock));

    // Pulse valid at the first edge of the next conversion
    // valid is held off for the warm-up conversion after reset, whose arrays start from an
    // unknown state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid <= 1'b0;
            warm  <= 1'b0;
        end else if (trial[0]) begin
            valid <= warm;
            warm  <= 1'b1;
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
