// NERCA controller under test

localparam realtime PERIOD = 500ns;

logic       clk = 1'b0;
logic       rst_n;
logic       cmp_out;
logic       motion;
logic [3:0] th;
logic [7:0] ref_code;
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

nerca_ctrl controller (.*);

wire [26:0] outputs = {up, changed, valid, code, dac, cmp_clk, bot_n, bot_p, samp_n, samp_p, pix_rst, sel, col_rst};

// Bench clock, 2 MHz
always #(PERIOD / 2) clk = ~clk;
