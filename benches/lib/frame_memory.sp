* Bench frame memory

* Holds one pixel's code as a sensor's frame memory would. A result is written
* as valid falls, when it follows a full conversion (line full high) or a motion
* conversion that reported a change. ref carries the stored code for measurement.
.subckt bench_frame_memory valid changed full code7 code6 code5 code4 code3 code2 code1 code0
+ ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0 ref

* write strobe
ainputs [valid changed full code7 code6 code5 code4 code3 code2 code1 code0]
+ [d_valid d_changed d_full d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] bridge_in
akeep [d_changed d_full] d_keep gate_or
astrobe [d_valid d_keep] d_write_n gate_nand

* one flip-flop a bit, clocked as the strobe ends
abit7 d_code7 d_write_n null null d_ref7 null bit
abit6 d_code6 d_write_n null null d_ref6 null bit
abit5 d_code5 d_write_n null null d_ref5 null bit
abit4 d_code4 d_write_n null null d_ref4 null bit
abit3 d_code3 d_write_n null null d_ref3 null bit
abit2 d_code2 d_write_n null null d_ref2 null bit
abit1 d_code1 d_write_n null null d_ref1 null bit
abit0 d_code0 d_write_n null null d_ref0 null bit

aoutputs [d_ref7 d_ref6 d_ref5 d_ref4 d_ref3 d_ref2 d_ref1 d_ref0]
+ [ref7 ref6 ref5 ref4 ref3 ref2 ref1 ref0] bridge_out

.model bridge_in adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model gate_or d_or
.model gate_nand d_nand
.model bit d_dff ic=0

* stored code for measurement
bref ref 0 v = (v(ref0) + 2 * v(ref1) + 4 * v(ref2) + 8 * v(ref3)
+ + 16 * v(ref4) + 32 * v(ref5) + 64 * v(ref6) + 128 * v(ref7)) / {vdd}
.ends bench_frame_memory
