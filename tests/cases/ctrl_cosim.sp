NERCA controller d_cosim smoke test

.param vdd=1.8

* Bench sources
* Reset is released in the low half of a clock cycle, so the first conversion starts at 1.5 us.
* Conversions 0 to 2 run in conversion mode, 3 and 4 in motion mode and 5 in conversion mode.
* cmp_out is high through the warm-up and conversion 1, low for conversion 2 and the up trial of
* conversion 3, then high until conversion 5, which it converts low.
vclk clk 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
vrst rst_n 0 pwl(0 0 1.25u 0 1.251u {vdd})
vcmp cmp_out 0 pwl(0 {vdd} 16.75u {vdd} 16.751u 0 26.1u 0 26.101u {vdd} 38.6u {vdd} 38.601u 0)
vmotion motion 0 pwl(0 0 20u 0 20.001u {vdd} 36u {vdd} 36.001u 0)
vhigh high 0 {vdd}
vlow low 0 0

* Controller
* d_cosim takes each vector most significant bit first: ref_code (100), th (4), motion, cmp_out,
* rst_n and clk make in_vec[15:0], then out_vec[26:0].
ain [low high high low low high low low low high low low motion cmp_out rst_n clk]
+ [ref7_d ref6_d ref5_d ref4_d ref3_d ref2_d ref1_d ref0_d th3_d th2_d th1_d th0_d
+  motion_d cmp_out_d rst_n_d clk_d] ctrl_in
actrl [ref7_d ref6_d ref5_d ref4_d ref3_d ref2_d ref1_d ref0_d th3_d th2_d th1_d th0_d
+  motion_d cmp_out_d rst_n_d clk_d]
+ [up_d changed_d valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  cmp_clk_d bot_n_d bot_p_d samp_n_d samp_p_d pix_rst_d sel_d col_rst_d] ctrl
aout [up_d changed_d valid_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+  dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+  cmp_clk_d bot_n_d bot_p_d samp_n_d samp_p_d pix_rst_d sel_d col_rst_d]
+ [up changed valid code7 code6 code5 code4 code3 code2 code1 code0
+  dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  cmp_clk bot_n bot_p samp_n samp_p pix_rst sel col_rst] ctrl_out

.model ctrl d_cosim simulation="build/rtl/nerca_ctrl_cosim.so"
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model ctrl_out dac_bridge(out_low=0 out_high={vdd})

.control
set num_threads=1
tran 5n 46.25u
linearize
let step = 5n
let half = 0.9
let failures = 0
let checks = 0

* Sample each line in the middle of a half cycle
* Conversion c starts at 1.5 + 7c us up to the third, the motion conversions 3 and 4 at 22.5 and
* 30.5 us and conversion 5 at 38.5 us. Each entry gives a line, a time in ns and the level.
* Conversion 3 is static, so cmp_clk pulses only in cycles 7 and 8, and conversion 4 changes up.
set lines = ( col_rst sel samp_p pix_rst samp_n bot_p bot_n cmp_clk valid
+ col_rst samp_p bot_p sel pix_rst samp_n
+ col_rst sel samp_p bot_p
+ pix_rst sel samp_p pix_rst pix_rst pix_rst
+ col_rst samp_n bot_n pix_rst sel
+ sel col_rst samp_n bot_n
+ cmp_clk cmp_clk cmp_clk col_rst sel samp_p samp_n pix_rst
+ valid valid valid valid valid
+ col_rst cmp_clk cmp_clk cmp_clk cmp_clk col_rst col_rst
+ valid changed up
+ cmp_clk cmp_clk cmp_clk valid changed up
+ col_rst valid changed up )
set times = ( 1000 1000 1000 1000 1000 1000 1000 1000 1000
+ 1625 1625 1625 1625 1625 1625
+ 2125 2125 2125 2125
+ 2625 2625 2625 2875 3125 3375
+ 3625 3625 3625 3625 3625
+ 4125 4125 4125 4125
+ 4625 4875 8375 4625 4625 4625 4625 4625
+ 8625 15375 15625 16125 22625
+ 22625 25875 26375 26875 30375 29625 30625
+ 30625 30625 30625
+ 34375 34875 38375 38625 38625 38625
+ 45625 45625 45625 45625 )
set levels = ( 1 0 0 0 0 0 0 0 0
+ 1 1 1 0 0 0
+ 0 1 1 1
+ 0 0 0 1 1 1
+ 1 1 1 0 0
+ 1 0 1 1
+ 0 1 1 0 0 0 0 0
+ 0 0 1 0 1
+ 1 1 1 0 0 0 1
+ 1 0 0
+ 1 1 1 1 1 1
+ 1 1 0 0 )

echo Checking the sequence on the output vector
let i = 1
repeat $#lines
  let index = $times[$&i] * 1n / step
  let sample = v($lines[$&i])
  let level = sample[index] gt half
  let checks = checks + 1
  if level = $levels[$&i]
    echo "ok   $lines[$&i] at $times[$&i] ns is $&level"
  else
    echo "FAIL $lines[$&i] at $times[$&i] ns is $&level, expected $levels[$&i]"
    let failures = failures + 1
  end
  let i = i + 1
end

* Weigh the code and dac lines
let code = (v(code7) gt half) * 128 + (v(code6) gt half) * 64 + (v(code5) gt half) * 32
+ + (v(code4) gt half) * 16 + (v(code3) gt half) * 8 + (v(code2) gt half) * 4
+ + (v(code1) gt half) * 2 + (v(code0) gt half)
let dac = (v(dac7) gt half) * 128 + (v(dac6) gt half) * 64 + (v(dac5) gt half) * 32
+ + (v(dac4) gt half) * 16 + (v(dac3) gt half) * 8 + (v(dac2) gt half) * 4
+ + (v(dac1) gt half) * 2 + (v(dac0) gt half)

* Check the codes and the search on the N array
* The trials of the third conversion walk one bit down from the MSB, because cmp_out is low.
* The static motion conversion tries 105 and 96, holds 96 and keeps the code before it.
set words = ( code code code code dac dac dac dac dac dac
+ dac dac dac code dac code code )
set times = ( 1000 15625 22625 23125 15625 18625 19125 19625 21625 22125
+ 25625 26125 28125 30625 34875 38625 45625 )
set values = ( 0 255 0 0 255 128 64 32 2 1
+ 105 96 96 0 128 255 0 )

echo Checking the codes
let i = 1
repeat $#words
  let index = $times[$&i] * 1n / step
  let sample = $words[$&i]
  let value = sample[index]
  let checks = checks + 1
  if value = $values[$&i]
    echo "ok   $words[$&i] at $times[$&i] ns is $&value"
  else
    echo "FAIL $words[$&i] at $times[$&i] ns is $&value, expected $values[$&i]"
    let failures = failures + 1
  end
  let i = i + 1
end

let passed = checks - failures
echo "$&passed passed, $&failures failed"
if failures > 0
  quit 1
end
quit 0
.endc

.end
