NERCA follower energy, dynamic against static

.include $ROOT/spice/nerca_channel.spice
.include $ROOT/benches/lib/bench_parts.sp
.include $ROOT/benches/lib/controller.sp
.include $ROOT/benches/ssf_bias.sp

* supplies, each follower on its own pixel supply
vvdd vdd 0 {vdd}
vdynamic vddpix_dynamic 0 {vdd}
vstatic vddpix_static 0 {vdd}

* references through 100 ohm and decoupling
vrefp refp_source 0 0.5
xrefp vrefp refp_source 0 bench_reference
vrefn refn_source 0 0
xrefn vrefn refn_source 0 bench_reference
vvcm vcm_source 0 1.45
xvcm vcm vcm_source 0 bench_reference
vvpix vpix_source 0 {vpix}
xvpix vpix vpix_source 0 bench_reference

* controller
xcontroller cmp_out col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 code valid bench_controller

* dynamic follower, the channel as built
xdynamic vdd vddpix_dynamic 0 vpix vrefp vrefn vcm pd_dynamic col_dynamic
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_clk cmp_out nerca_channel
xphotodiode_dynamic pd_dynamic 0 bench_photodiode

* static follower: the channel's own leaves on the same load, with select held,
* a bench sink on the column and the column reset's gate tied low. It is built
* from the leaves rather than from nerca_channel, so that the reference column
* has no column reset wiring of the channel's in it.
rsel_static vdd sel_static 1k
rcol_rst_static col_rst_static 0 1k
xdrivers_static col_rst_static sel_static pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ unused_col_rst_g static_sel_g static_rst_gb static_samp_p_gb static_samp_n_gb
+ static_bot_p_g static_bot_late_p_g static_bot_n_g static_bot_late_n_g static_cmp_clk_g
+ vdd 0 nerca_drivers
xpixel_static vddpix_static vpix pd_static col_static static_rst_gb static_sel_g 0 nerca_pixel
xline_static col_static 0 nerca_colline
xswitches_static col_static topp_static topn_static vcm 0 static_samp_p_gb static_samp_n_gb vdd 0 nerca_switches
xcdacp_static topp_static col_static vrefp vrefn static_bot_p_g static_bot_late_p_g
+ vdd 0 nerca_hold
xcdacn_static topn_static col_static vrefp vrefn static_bot_n_g static_bot_late_n_g
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd 0 nerca_cdac
xcomp_static topp_static topn_static static_cmp_clk_g cmp_out_static vdd 0 nerca_comp
ccmp_out_static cmp_out_static 0 5f
xphotodiode_static pd_static 0 bench_photodiode
xsink col_static 0 vdd bench_sink ibias={ssf_bias}

* both pixels start dark
.ic v(pd_dynamic)={vpix} v(pd_static)={vpix}

.control
set num_threads=1
save v(vddpix_dynamic) v(vddpix_static) i(vdynamic) i(vstatic)
tran 5n 16u 0 50n

* dark conversion after the warm-up, 8.5 us to 15.5 us
let dynamic_power = -v(vddpix_dynamic) * i(vdynamic)
let static_power = -v(vddpix_static) * i(vstatic)
meas tran dynamic_joules integ dynamic_power from=8.5u to=15.5u
meas tran static_joules integ static_power from=8.5u to=15.5u
let dynamic_energy_pj = dynamic_joules * 1e12
let static_energy_pj = static_joules * 1e12
let energy_ratio = dynamic_joules / static_joules
print dynamic_energy_pj static_energy_pj energy_ratio
.endc
.end
