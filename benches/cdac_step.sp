NERCA array MSB step

* column reset level from the architecture's level table
.param vrefp=0.5 vcm=1.45 vcols=0.3 vcolr={vdd < 1.7 ? 0.65 : vdd < 1.9 ? 0.79 : 0.85}
.param tedge=0.3n rdrive=500

* supply
Vdd vdd 0 {vdd}

* references through 100 ohm onto on-chip MIM decoupling, about 2 pF each
Vrefps vrefps 0 {vrefp}
Rrefp vrefps vrefp 100
Xdecp vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
Vrefns vrefns 0 0
Rrefn vrefns vrefn 100
Xdecn vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1
Vcms vcms 0 {vcm}
Rcm vcms vcm 100
Xdecm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1

* follower stand-in, 20 kohm output, signal sample then reset sample
Vfol fols 0 PWL(0 0 500n 0 520n {vcols} 995n {vcols} 1000n 0 1500n 0 1520n {vcolr})
Rfol fols col 20k

* gate drivers: P array sampled at 990 ns, N array at 1990 ns, then the N MSB up at 2200 ns and down at 2700 ns
Vcolrst colrsts 0 PWL(0 {vdd} 500n {vdd} {500n+tedge} 0 1000n 0 {1000n+tedge} {vdd} 1500n {vdd} {1500n+tedge} 0)
Vsampp samppgbs 0 PWL(0 0 990n 0 {990n+tedge} {vdd})
Vbotp botps 0 PWL(0 {vdd} 993n {vdd} {993n+tedge} 0)
Vlatep lateps 0 PWL(0 {vdd} 996n {vdd} {996n+tedge} 0)
Vsampn sampngbs 0 PWL(0 0 1990n 0 {1990n+tedge} {vdd})
Vlaten latens 0 PWL(0 0 1000n 0 {1000n+tedge} {vdd} 1996n {vdd} {1996n+tedge} 0)
Vbotn botns 0 PWL(0 0 1002n 0 {1002n+tedge} {vdd} 1993n {vdd} {1993n+tedge} 0)
Vd7n d7ns 0 PWL(0 0 2200n 0 {2200n+tedge} {vdd} 2700n {vdd} {2700n+tedge} 0)
Rcolrst colrsts col_rst_g {rdrive}
Rsampp samppgbs samp_p_gb {rdrive}
Rbotp botps bot_p_g {rdrive}
Rlatep lateps bot_late_p_g {rdrive}
Rsampn sampngbs samp_n_gb {rdrive}
Rlaten latens bot_late_n_g {rdrive}
Rbotn botns bot_n_g {rdrive}
Rd7n d7ns d7n {rdrive}

* channel blocks, ammeter on the N array's column port
Xline col 0 nerca_colline
Xsw col topp topn vcm col_rst_g samp_p_gb samp_n_gb vdd 0 nerca_switches
Xp topp col vrefp vrefn bot_p_g bot_late_p_g vdd 0 nerca_hold
Vcoln col coln 0
Xn topn coln vrefp vrefn bot_n_g bot_late_n_g d7n 0 0 0 0 0 0 0 vdd 0 nerca_cdac

* comparator input estimate
Ccmpp topp 0 10f
Ccmpn topn 0 10f

* one unit alone, for its value at this corner
Vunits units 0 PWL(0 0 100n 0 101n 1)
Runit units unit 1k
Vunit unit unitc 0
Xunit unitc 0 sky130_fd_pr__cap_mim_m3_1 W=1.3 L=1.3 MF=1 m=1

* Tighten the tolerances, because the 0.1 LSB band is 3e-4 of the top-plate
* level and the default reltol made the falling step read tens of ns late.
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(vdd) v(vcm) v(vrefn) v(topp) v(topn) v(col) v(vrefp) v(xn.b7) v(xn.g7n) v(xn.g7p) v(bot_late_n_g) v(d7n) i(vcoln) i(vunit) i(vdd)
tran 0.5n 3200n 0 2n

* measure one unit
meas tran unit_charge integ i(vunit) from=90n to=400n
let unit_ff = unit_charge * 1e15
print unit_ff

* measure the array seen from the column while the N array samples
meas tran col_charge integ i(vcoln) from=1500n to=1985n
meas tran col_start find v(col) at=1500n
meas tran col_end find v(col) at=1985n
let col_cap_pf = col_charge / (col_end - col_start) * 1e12
print col_cap_pf

* measure the sampler's step on each top plate
meas tran topn_before find v(topn) at=1989.5n
meas tran topn_after find v(topn) at=1992.8n
meas tran topp_before find v(topp) at=989.5n
meas tran topp_after find v(topp) at=992.8n
let inject_n_mv = (topn_after - topn_before) * 1e3
let inject_p_mv = (topp_after - topp_before) * 1e3
print inject_n_mv inject_p_mv

* time the reference gate after BOT_LATE_G rises
let vhalf = v(vdd)[0] / 2
meas tran late_delay trig v(bot_late_n_g) val=$&vhalf rise=1 td=900n targ v(xn.g7n) val=$&vhalf fall=1 td=900n
let late_to_ref_off_ns = late_delay * 1e9
print late_to_ref_off_ns

* take the top-plate attenuation from the MSB step
meas tran top_low find v(topn) at=2190n
meas tran top_high find v(topn) at=2690n
meas tran bottom_low find v(xn.b7) at=2190n
meas tran bottom_high find v(xn.b7) at=2690n
let atten = (top_high - top_low) / (0.5 * (bottom_high - bottom_low))
print atten

* time the MSB step to 0.1 LSB at the top plate, up and down
let lsb = 0.5 / 256
let band = 0.1 * lsb
let error_up = abs(v(topn) - top_high)
meas tran top_final find v(topn) at=3190n
let error_down = abs(v(topn) - top_final)
meas tran up_last when error_up=$&band fall=last from=2200n to=2690n
meas tran down_last when error_down=$&band fall=last from=2700n to=3190n
meas tran up_100 find error_up at=2300n
meas tran down_100 find error_down at=2800n
let msb_settle_up_ns = (up_last - 2200n) * 1e9
let msb_settle_down_ns = (down_last - 2700n) * 1e9
let msb_settle_ns = max(msb_settle_up_ns, msb_settle_down_ns)
let msb_error_lsb_100ns = max(up_100, down_100) / lsb
print msb_settle_up_ns msb_settle_down_ns msb_settle_ns msb_error_lsb_100ns

* time the top plate after every bottom plate leaves the column
let error_sample = abs(v(topn) - top_low)
meas tran sample_last when error_sample=$&band fall=last from=1996n to=2190n
let sample_settle_ns = (sample_last - 1996n) * 1e9
print sample_settle_ns

* compare each held top plate with ideal charge sharing
meas tran vcm_p find v(vcm) at=989.5n
meas tran col_p find v(col) at=989.5n
meas tran vcm_n find v(vcm) at=1989.5n
meas tran col_n find v(col) at=1989.5n
meas tran refp_p find v(vrefp) at=1190n
meas tran refn_p find v(vrefn) at=1190n
meas tran refn_n find v(vrefn) at=2190n
meas tran top_p_held find v(topp) at=1190n
let pedestal_p_mv = (top_p_held - vcm_p + atten * (col_p - refn_p) - atten * (refp_p - refn_p) * 8 / 256) * 1e3
let pedestal_n_mv = (top_low - vcm_n + atten * (col_n - refn_n)) * 1e3
print pedestal_p_mv pedestal_n_mv

* check that the reference gates never overlap when D7 falls
meas tran ref_gap trig v(xn.g7p) val=$&vhalf fall=1 td=2600n targ v(xn.g7n) val=$&vhalf rise=1 td=2600n
let ref_gap_ns = ref_gap * 1e9
print ref_gap_ns

* measure the drift of the held P top plate
meas tran hold_start find v(topp) at=2100n
meas tran hold_end find v(topp) at=3190n
let hold_drift_uv_per_us = (hold_end - hold_start) / 1.09 * 1e6
print hold_drift_uv_per_us
.endc
.end
