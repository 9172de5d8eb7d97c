// NERCA controller, one sequencer and one column

`timescale 1ns / 1ps

module nerca_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       motion,
    input  logic [3:0] th,
    input  logic [7:0] ref_code,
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
    output logic       valid,
    output logic       changed,
    output logic       up
);

    // Lines that the sequencer broadcasts to every column
    logic       cmp_clk_shared;
    logic       mode;
    logic [3:0] threshold;
    logic       load;
    logic       up_trial;
    logic       down_trial;
    logic [7:0] bit_clock;
    logic       trial_clock;
    logic       flag_clock;
    logic       result_clock;

    nerca_seq sequencer (
        .clk, .rst_n, .motion, .th,
        .col_rst, .sel, .pix_rst, .samp_p, .samp_n, .bot_p, .bot_n,
        .cmp_clk    (cmp_clk_shared),
        .mode, .threshold, .load, .up_trial, .down_trial,
        .bit_clock, .trial_clock, .flag_clock, .result_clock, .valid
    );

    nerca_col column (
        .rst_n,
        .cmp_clk       (cmp_clk_shared),
        .mode, .threshold, .load, .up_trial, .down_trial,
        .bit_clock, .trial_clock, .flag_clock, .result_clock,
        .cmp_out, .ref_code,
        .cmp_clk_gated (cmp_clk),
        .dac, .code, .changed, .up
    );

endmodule
