NERCA core offset after double sampling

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
vrefn refn_source 0 0
xrefn vrefn refn_source 0 bench_reference
vvcm vcm_source 0 1.45
xvcm vcm vcm_source 0 bench_reference
vvpix vpix_source 0 {vpix}
xvpix vpix vpix_source 0 bench_reference

* gate lines, cycle k from (k-1) * 500 ns after 200 ns, with 1 ns edges
* through 500 ohm, about the output resistance of the channel's drivers
* The select rises 4 ns after the column reset falls and falls 3 ns after the
* sampler opens, as the drivers make them.
vcol_rst col_rst_source 0 pwl(0 {vdd} 0.7u {vdd} 0.701u 0 2.2u 0 2.201u {vdd} 2.7u {vdd} 2.701u 0)
vsel sel_source 0 pwl(0 0 0.704u 0 0.705u {vdd} 1.203u {vdd} 1.204u 0 2.704u 0 2.705u {vdd} 3.203u {vdd} 3.204u 0)
vrst rst_source 0 pwl(0 {vdd} 1.45u {vdd} 1.451u 0 2.2u 0 2.201u {vdd})
vsamp_p samp_p_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1.2u 0 1.201u {vdd})
vsamp_n samp_n_source 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0 3.2u 0 3.201u {vdd})
rcol_rst col_rst_source col_rst_g 500
rsel sel_source sel_g 500
rrst rst_source rst_gb 500
rsamp_p samp_p_source samp_p_gb 500
rsamp_n samp_n_source samp_n_gb 500

* hold loads' bottom-plate switches, timed like BOT_G and BOT_LATE_G: the plates
* join the column 4 ns after the reference lets go, and leave it 3 ns after the
* sampler opens, 4 ns before the reference switch closes
vbot_p bot_p_source 0 pwl(0 0 0.204u 0 0.205u {vdd} 1.203u {vdd} 1.204u 0)
vref_p ref_p_source 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 1.207u 0 1.208u {vdd})
vbot_n bot_n_source 0 pwl(0 0 2.204u 0 2.205u {vdd} 3.203u {vdd} 3.204u 0)
vref_n ref_n_source 0 pwl(0 {vdd} 2.2u {vdd} 2.201u 0 3.207u 0 3.208u {vdd})
rbot_p bot_p_source bot_p_g 500
rref_p ref_p_source ref_p_g 500
rbot_n bot_n_source bot_n_g 500
rref_n ref_n_source ref_n_g 500

* core: pixel, column reset and samplers, comparator held in precharge
xpixel vddpix vpix pd col rst_gb sel_g 0 nerca_pixel
xswitches col topp topn vcm col_rst_g samp_p_gb samp_n_gb vdd 0 nerca_switches
xcomp topp topn clk out vdd 0 nerca_comp
rclk clk 0 500
cout out 0 5f
xphotodiode pd 0 bench_photodiode

* column line, about 1 pF
xline col 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* hold loads, 256 units of 4.2 fF lumped, top plate first
xhold_p topp bottom_p sky130_fd_pr__cap_mim_m3_1 W=20.8 L=20.8 MF=1 m=1
xhold_n topn bottom_n sky130_fd_pr__cap_mim_m3_1 W=20.8 L=20.8 MF=1 m=1

* bottom-plate switches sized like the array's MSB group
xcol_p bottom_p bot_p_g col 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0 mult=1 m=1
xrefn_p bottom_p ref_p_g vrefn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1
xcol_n bottom_n bot_n_g col 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0 mult=1 m=1
xrefn_n bottom_n ref_n_g vrefn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.64 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 nrd=0.453 nrs=0.453 sa=0 sb=0 sd=0 mult=1 m=1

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

save v(pd) v(topp) v(topn) v(samp_p_gb) v(samp_n_gb)

* conversion at the measured swing
tran 2n 3.3u 0 20n
meas tran signal_pd find v(pd) when v(samp_p_gb)=$&half rise=1
meas tran reset_pd find v(pd) when v(samp_n_gb)=$&half rise=1
meas tran top_p find v(topp) at=3.25u
meas tran top_n find v(topn) at=3.25u
let swing_pd = reset_pd - signal_pd
let top_difference = top_p - top_n

* the same mismatch draw at the probe swing, for the gain
alterparam exposure=$&probe
reset
tran 2n 3.3u 0 20n
meas tran probe_signal_pd find v(pd) when v(samp_p_gb)=$&half rise=1
meas tran probe_reset_pd find v(pd) when v(samp_n_gb)=$&half rise=1
meas tran probe_top_p find v(topp) at=3.25u
meas tran probe_top_n find v(topn) at=3.25u
let probe_swing_pd = probe_reset_pd - probe_signal_pd
let probe_difference = probe_top_p - probe_top_n

* offset referred to the photodiode
let gain = (probe_difference - tran1.top_difference) / (probe_swing_pd - tran1.swing_pd)
let offset_mv = (tran1.top_difference / gain - tran1.swing_pd) * 1000
let swing_v = tran1.swing_pd
print gain swing_v offset_mv
.endc
.end
