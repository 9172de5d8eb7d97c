// NERCA column register

`timescale 1ns / 1ps

module nerca_col (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_clk,
    input  logic       mode,
    input  logic [3:0] threshold,
    input  logic       load,
    input  logic       up_trial,
    input  logic       down_trial,
    input  logic [7:0] trial,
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
    logic       up_seen;
    logic       down_seen;
    logic       down_now;
    logic       searching;
    logic       last;
    logic [7:0] decided;
    logic [7:0] dac_next;
    logic       dac_enable;
    logic       code_enable;
    logic       flag_enable;
    logic       cmp_enable;
    logic       dac_clk;
    logic       code_clk;
    logic       flag_clk;

    // Motion trials, each made only where its level is a code
    assign up_level = 9'(ref_code) + 9'(threshold) + 9'd1;
    assign down_level = 9'(ref_code) - 9'(threshold);
    assign up_made = !up_level[8];
    assign down_made = !down_level[8] && down_level != 9'd0;
    assign up_code = up_level[7:0];
    assign down_code = down_level[7:0];

    // Search only after a change in motion mode
    assign down_now = down_made && !cmp_out;
    assign searching = |trial && (!mode || up_seen || down_seen);
    assign last = trial[0];

    // Resolve the bit on trial from the latched decision
    assign decided = cmp_out ? dac : dac & ~trial;

    // Next DAC code
    always_comb begin
        if (load)
            dac_next = mode ? up_code : 8'b1000_0000;
        else if (up_trial)
            dac_next = down_code;
        else if (down_trial)
            dac_next = 8'b1000_0000;
        else
            dac_next = decided | (trial >> 1);
    end

    // Clock each register group only in the cycles that change it
    assign dac_enable = (load && (!mode || up_made))
                     || (up_trial && down_made)
                     || (down_trial && (up_seen || down_now))
                     || searching;
    assign code_enable = last && (!mode || up_seen || down_seen);
    assign flag_enable = up_trial || down_trial || (last && (mode || changed || up));
    assign cmp_enable = (up_trial && up_made) || (down_trial && down_made) || searching;

    nerca_clock_gate dac_gate (.clk(clk), .enable(dac_enable), .gated(dac_clk));
    nerca_clock_gate code_gate (.clk(clk), .enable(code_enable), .gated(code_clk));
    nerca_clock_gate flag_gate (.clk(clk), .enable(flag_enable), .gated(flag_clk));
    nerca_clock_gate cmp_gate (.clk(cmp_clk), .enable(cmp_enable), .gated(cmp_clk_gated));

    // Search register
    // dac keeps the last code through cycles 1 to 6, since the N array holds it then.
    always_ff @(posedge dac_clk or negedge rst_n) begin
        if (!rst_n)
            dac <= 8'd0;
        else
            dac <= dac_next;
    end

    // Motion decisions, taken at the edge after each trial
    always_ff @(posedge flag_clk or negedge rst_n) begin
        if (!rst_n) begin
            up_seen   <= 1'b0;
            down_seen <= 1'b0;
            changed   <= 1'b0;
            up        <= 1'b0;
        end else if (up_trial) begin
            up_seen <= up_made && cmp_out;
        end else if (down_trial) begin
            down_seen <= down_now;
        end else begin
            changed <= mode && (up_seen || down_seen);
            up      <= mode && up_seen;
        end
    end

    // Publish the code at the first edge of the next conversion
    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n)
            code <= 8'd0;
        else
            code <= decided;
    end

endmodule
