NERCA pixel-path offset after double sampling

.include $ROOT/spice/nerca_channel.spice
.include $ROOT/benches/lib/bench_parts.sp
.include $ROOT/benches/lib/controller.sp

* photodiode swing of the measured conversion, set by the run
.param exposure={swing}

* supplies
vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vdd}

* references through 100 ohm and decoupling
vrefp refp_source 0 0.5
xrefp vrefp refp_source 0 bench_reference
vrefn refn_source 0 0
xrefn vrefn refn_source 0 bench_reference
vvcm vcm_source 0 1.45
xvcm vcm vcm_source 0 bench_reference
vvpix vpix_source 0 {vpix}
xvpix vpix vpix_source 0 bench_reference

* controller and channel
xcontroller cmp_out col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code valid bench_controller
xchannel vdd vddpix 0 vpix vrefp vrefn vcm pd col
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_clk cmp_out nerca_channel
xphotodiode pd 0 bench_photodiode

* exposed pixel at the start, so the first conversion samples the swing and then the reset
.ic v(pd)={vpix - exposure}

.control
set num_threads=1
tran 5n 4.7u 0 50n

* top plates after both samples, with the MSB trial on the reset array and before the first decision
meas tran signal_top find v(xchannel.topp) at=4.7u
meas tran reset_top find v(xchannel.topn) at=4.7u
let offset_mv = (signal_top - reset_top) * 1000
print offset_mv
.endc
.end
