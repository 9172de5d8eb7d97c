NERCA pixel-path offset after double sampling

.include $ROOT/spice/nerca_channel.spice
.include $ROOT/benches/lib/bench_parts.sp

* photodiode swing of the measured conversion, and a second swing 50 mV
* towards mid-range that gives the gain from the photodiode to the top plates
.param exposure={swing}
.csparam probe={swing < 0.25 ? swing + 0.05 : swing - 0.05}
.csparam half={vdd / 2}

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

* controller lines of one conversion, cycle k from (k-1) * 500 ns after 200 ns,
* with 1 ns edges through 1 kohm as from the controller
* The N array holds code 8, so both arrays put their 8-unit capacitor on VREFP
* and the top plates differ by the pixel path alone.
vcol_rst col_rst_source 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0 2.2u 0 2.201u {vdd} 2.7u {vdd} 2.701u 0)
vsel sel_source 0 pwl(0 0 0.7u 0 0.701u {vdd} 1.2u {vdd} 1.201u 0 2.7u 0 2.701u {vdd} 3.2u {vdd} 3.201u 0)
vpix_rst pix_rst_source 0 pwl(0 0 1.45u 0 1.451u {vdd} 2.2u {vdd} 2.201u 0)
vsamp_p samp_p_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.2u {vdd} 1.201u 0)
vsamp_n samp_n_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
vdac3 dac3_source 0 {vdd}
rcol_rst col_rst_source col_rst 1k
rsel sel_source sel 1k
rpix_rst pix_rst_source pix_rst 1k
rsamp_p samp_p_source samp_p 1k
rbot_p samp_p_source bot_p 1k
rsamp_n samp_n_source samp_n 1k
rbot_n samp_n_source bot_n 1k
rdac3 dac3_source dac3 1k
rcmp_clk cmp_clk 0 1k
rdac7 dac7 0 1k
rdac6 dac6 0 1k
rdac5 dac5 0 1k
rdac4 dac4 0 1k
rdac2 dac2 0 1k
rdac1 dac1 0 1k
rdac0 dac0 0 1k

* channel, comparator held in precharge
xchannel vdd vddpix 0 vpix vrefp vrefn vcm pd col
+ col_rst sel pix_rst samp_p samp_n bot_p bot_n dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ cmp_clk cmp_out nerca_channel
ccmp_out cmp_out 0 5f
xphotodiode pd 0 bench_photodiode

* exposed pixel at the start, so the signal sample sees the swing and the reset sample the reset level
.ic v(pd)={vpix - exposure}

* Trapezoidal integration rings on the top plates after the reference switches
* close, by a few millivolts from one time point to the next, and at the default
* tolerance of 1e-3 the top plates read about 0.5 mV off, by 0.1 mV more or less
* from seed to seed. The options are a card, not a control line, so that they hold
* after the reset as well.
.option method=gear reltol=1e-4

.control
set num_threads=1

save v(pd) v(col) v(samp_p) v(samp_n) v(xchannel.topp) v(xchannel.topn)

* conversion at the measured swing, top plates read after the reference switches close
tran 5n 3.5u 0 20n
meas tran signal_pd find v(pd) when v(samp_p)=$&half fall=1
meas tran reset_pd find v(pd) when v(samp_n)=$&half fall=1
meas tran signal_col find v(col) when v(samp_p)=$&half fall=1
meas tran reset_col find v(col) when v(samp_n)=$&half fall=1
meas tran top_p find v(xchannel.topp) at=3.45u
meas tran top_n find v(xchannel.topn) at=3.45u
let swing_pd = reset_pd - signal_pd
let top_difference = top_p - top_n

* the same mismatch draw at the probe swing, for the gain
alterparam exposure=$&probe
reset
tran 5n 3.5u 0 20n
meas tran probe_signal_pd find v(pd) when v(samp_p)=$&half fall=1
meas tran probe_reset_pd find v(pd) when v(samp_n)=$&half fall=1
meas tran probe_top_p find v(xchannel.topp) at=3.45u
meas tran probe_top_n find v(xchannel.topn) at=3.45u
let probe_swing_pd = probe_reset_pd - probe_signal_pd
let probe_difference = probe_top_p - probe_top_n

* offset referred to the photodiode
let gain = (probe_difference - tran1.top_difference) / (probe_swing_pd - tran1.swing_pd)
let offset_mv = (tran1.top_difference / gain - tran1.swing_pd) * 1000
let swing_v = tran1.swing_pd
print gain swing_v offset_mv
.endc
.end
