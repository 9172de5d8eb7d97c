// NERCA controller for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because vlnggen reorders separate ports
module nerca_ctrl_cosim (
    input  logic [15:0] in_vec,
    output logic [26:0] out_vec
);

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
    logic       changed;
    logic       up;

    nerca_ctrl controller (
        .clk      (in_vec[0]),
        .rst_n    (in_vec[1]),
        .cmp_out  (in_vec[2]),
        .motion   (in_vec[3]),
        .th       (in_vec[7:4]),
        .ref_code (in_vec[15:8]),
        .col_rst  (col_rst),
        .sel      (sel),
        .pix_rst  (pix_rst),
        .samp_p   (samp_p),
        .samp_n   (samp_n),
        .bot_p    (bot_p),
        .bot_n    (bot_n),
        .cmp_clk  (cmp_clk),
        .dac      (dac),
        .code     (code),
        .valid    (valid),
        .changed  (changed),
        .up       (up)
    );

    assign out_vec = {up, changed, valid, code, dac, cmp_clk, bot_n, bot_p, samp_n, samp_p, pix_rst, sel, col_rst};

endmodule
