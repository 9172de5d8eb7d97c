// NERCA conversion controller

`timescale 1ns / 1ps

module nerca_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic       col_rst,
    output logic       sel,
    output logic       pix_rst,
    output logic       samp_p,
    output logic       samp_n,
    output logic       bot_p,
    output logic       bot_n,
    output logic       cmp_clk,
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       valid
);

    localparam int unsigned LAST_CYCLE = 14;
    localparam int unsigned FIRST_SEARCH_CYCLE = 7;

    // Cycle 0 is the reset state, and conversions run through cycles 1 to 14 back to back
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       search;
    logic       reset_window;
    logic       reset_late;
    logic       cmp_rise;
    logic       cmp_fall;
    logic [7:0] trial;
    logic [7:0] decided;
    logic       warm;

    // Advance the cycle count
    always_comb begin
        if (cycle == 4'(LAST_CYCLE) || cycle == 4'd0)
            next_cycle = 4'd1;
        else
            next_cycle = cycle + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycle <= 4'd0;
        else
            cycle <= next_cycle;
    end

    assign search = cycle >= 4'(FIRST_SEARCH_CYCLE);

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
            col_rst      <= next_cycle == 4'd1 || next_cycle == 4'd5;
            sel          <= next_cycle == 4'd2 || next_cycle == 4'd6;
            samp_p       <= next_cycle == 4'd1 || next_cycle == 4'd2;
            bot_p        <= next_cycle == 4'd1 || next_cycle == 4'd2;
            samp_n       <= next_cycle == 4'd5 || next_cycle == 4'd6;
            bot_n        <= next_cycle == 4'd5 || next_cycle == 4'd6;
            reset_window <= next_cycle == 4'd3 || next_cycle == 4'd4;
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

    // Clock the comparator in the second half of each search cycle
    // A falling-edge flop and a rising-edge flop toggle in turn and their XOR forms the
    // clock, so each edge of cmp_clk comes from one flop and no gate sees two inputs move.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_rise <= 1'b0;
        else
            cmp_rise <= search ? ~cmp_fall : cmp_fall;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cmp_fall <= 1'b0;
        else
            cmp_fall <= cmp_rise;
    end

    assign cmp_clk = cmp_rise ^ cmp_fall;

    // Resolve the bit on trial from the latched decision
    assign decided = cmp_out ? dac : dac & ~trial;

    // Search the N array
    // dac keeps the last code through cycles 1 to 6, since the N array holds it then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac   <= 8'd0;
            trial <= 8'd0;
        end else if (next_cycle == 4'(FIRST_SEARCH_CYCLE)) begin
            dac   <= 8'b1000_0000;
            trial <= 8'b1000_0000;
        end else if (search) begin
            dac   <= decided | (trial >> 1);
            trial <= trial >> 1;
        end
    end

    // Publish the code at the first edge of the next conversion
    // valid is held off for the warm-up conversion after reset, whose arrays start from an
    // unknown state; code is still updated then.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 8'd0;
            valid <= 1'b0;
            warm  <= 1'b0;
        end else if (cycle == 4'(LAST_CYCLE)) begin
            code  <= decided;
            valid <= warm;
            warm  <= 1'b1;
        end else begin
            valid <= 1'b0;
        end
    end

endmodule
