* Controller bench circuit

* The controller runs in Verilator under d_cosim. Its outputs reach the
* drivers through 1 kohm, about a logic gate's output resistance.
.subckt bench_motion_controller cmp_out motion th3 th2 th1 th0
+ ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code valid changed up
+ code7 code6 code5 code4 code3 code2 code1 code0

* clock rising on multiples of 500 ns, reset released in a low half
vclock clk 0 pulse(0 {vdd} 499.5n 1n 1n 249n 500n)
vreset rst_n 0 pwl(0 0 1.3u 0 1.301u {vdd})

* controller, vectors listed most significant bit first as d_cosim takes them
ainputs [ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0 th3 th2 th1 th0 motion cmp_out rst_n clk]
+ [d_ref7 d_ref6 d_ref5 d_ref4 d_ref3 d_ref2 d_ref1 d_ref0 d_th3 d_th2 d_th1 d_th0
+  d_motion d_cmp_out d_rst_n d_clk] bridge_in
acontroller [d_ref7 d_ref6 d_ref5 d_ref4 d_ref3 d_ref2 d_ref1 d_ref0 d_th3 d_th2 d_th1 d_th0
+  d_motion d_cmp_out d_rst_n d_clk]
+ [d_up d_changed d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_cmp_clk d_bot_n d_bot_p d_samp_n d_samp_p d_pix_rst d_sel d_col_rst] null controller
aoutputs [d_up d_changed d_valid d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_cmp_clk d_bot_n d_bot_p d_samp_n d_samp_p d_pix_rst d_sel d_col_rst]
+ [up changed valid code7 code6 code5 code4 code3 code2 code1 code0
+  s_dac7 s_dac6 s_dac5 s_dac4 s_dac3 s_dac2 s_dac1 s_dac0
+  s_cmp_clk s_bot_n s_bot_p s_samp_n s_samp_p s_pix_rst s_sel s_col_rst] bridge_out
.model bridge_in adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model controller d_cosim simulation="$ROOT/build/rtl/nerca_ctrl_cosim.so"

* output resistance
rcol_rst s_col_rst col_rst 1k
rsel s_sel sel 1k
rpix_rst s_pix_rst pix_rst 1k
rsamp_p s_samp_p samp_p 1k
rsamp_n s_samp_n samp_n 1k
rbot_p s_bot_p bot_p 1k
rbot_n s_bot_n bot_n 1k
rcmp_clk s_cmp_clk cmp_clk 1k
rdac7 s_dac7 dac7 1k
rdac6 s_dac6 dac6 1k
rdac5 s_dac5 dac5 1k
rdac4 s_dac4 dac4 1k
rdac3 s_dac3 dac3 1k
rdac2 s_dac2 dac2 1k
rdac1 s_dac1 dac1 1k
rdac0 s_dac0 dac0 1k

* input load on the comparator output
ccmp_out cmp_out 0 5f

* code for measurement
bcode code 0 v = (v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3)
+ + 16 * v(code4) + 32 * v(code5) + 64 * v(code6) + 128 * v(code7)) / {vdd}
.ends bench_motion_controller

* conversion mode alone, with motion, threshold and frame memory code held low
.subckt bench_controller cmp_out col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code valid
xcontroller cmp_out 0 0 0 0 0 0 0 0 0 0 0 0 0
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code valid changed up
+ code7 code6 code5 code4 code3 code2 code1 code0 bench_motion_controller
.ends bench_controller
