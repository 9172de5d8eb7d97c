// NERCA column register

`timescale 1ns / 1ps

module nerca_col (
    input  logic       rst_n,
    input  logic       cmp_clk,
    input  logic       mode,
    input  logic [3:0] threshold,
    input  logic       load,
    input  logic       up_trial,
    input  logic       down_trial,
    input  logic [7:0] bit_clock,
    input  logic       trial_clock,
    input  logic       flag_clock,
    input  logic       result_clock,
    input  logic       cmp_out,
    input  logic [7:0] ref_code,
    output logic       cmp_clk_gated,
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       changed,
    output logic       up
);

    logic [8:0] up_level;
    logic [8:0] down_level;
    logic [7:0] up_code;
    logic [7:0] down_code;
    logic       up_made;
    logic       down_made;
    logic       down_now;
    logic       keep_bit;
    logic       resolve;
    logic [7:0] search;
    logic [7:0] held;
    logic       up_seen;
    logic       searching;
    logic       cmp_enable;
    logic       code_clock;

    // Motion trials, each made only where its level is a code
    assign up_level = 9'(ref_code) + 9'(threshold) + 9'd1;
    assign down_level = 9'(ref_code) - 9'(threshold);
    assign up_made = !up_level[8];
    assign down_made = !down_level[8] && down_level != 9'd0;
    assign up_code = up_level[7:0];
    assign down_code = down_level[7:0];

    assign down_now = down_made && !cmp_out;

    // Keep the bit on trial where the comparator saw the input above it
    assign keep_bit = cmp_out;

    // Search register, one flip-flop a bit on its own clock from the sequencer
    // A bit is set at the edge that puts it on trial and resolved at the next one, so its
    // value before the edge tells the two apart. Every column starts from 128 at the load
    // edge, and a column that is not searching holds its bits still.
    assign resolve = keep_bit || !searching;

    for (genvar i = 0; i < 8; i++) begin : search_bits
        logic value;

        always_ff @(posedge bit_clock[i] or negedge rst_n) begin
            if (!rst_n)
                value <= 1'b0;
            else if (load)
                value <= i == 7;
            else
                value <= value ? resolve : searching;
        end

        assign search[i] = value;
    end

    // Motion trial register, loaded with the up trial and then the down trial
    // A trial that is not made leaves the code that the array holds. The selects are the
    // trial steps rather than load, so that a conversion leaves this logic still.
    always_ff @(posedge trial_clock or negedge rst_n) begin
        if (!rst_n) begin
            held    <= 8'd0;
            up_seen <= 1'b0;
        end else if (up_trial) begin
            if (down_made)
                held <= down_code;
            up_seen <= up_made && cmp_out;
        end else begin
            held <= up_made ? up_code : dac;
        end
    end

    // Decide at the load edge and after the down trial whether the column searches
    always_ff @(posedge flag_clock or negedge rst_n) begin
        if (!rst_n)
            searching <= 1'b0;
        else if (down_trial)
            searching <= up_seen || down_now;
        else
            searching <= !mode;
    end

    // Drive the array from the search, or from the motion trials until a change is found
    // dac keeps the last code through cycles 1 to 6, since the N array holds it then.
    assign dac = searching ? search : held;

    // Clock the comparator only for the trials made and in a column that searches
    assign cmp_enable = up_trial ? up_made : down_trial ? down_made : searching;

    nerca_clock_gate cmp_gate (.clk(cmp_clk), .enable(cmp_enable), .gated(cmp_clk_gated));

    // Motion result at the first edge of the next conversion
    always_ff @(posedge result_clock or negedge rst_n) begin
        if (!rst_n) begin
            changed <= 1'b0;
            up      <= 1'b0;
        end else begin
            changed <= mode && searching;
            up      <= mode && up_seen;
        end
    end

    // Publish the code of a column that searched
    nerca_clock_gate code_gate (.clk(result_clock), .enable(searching), .gated(code_clock));

    always_ff @(posedge code_clock or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd0;
        else
            code <= {dac[7:1], keep_bit};
    end

endmodule
