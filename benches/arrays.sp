NERCA arrays: N-array group steps and the P and N attenuations

.include $ROOT/benches/lib/bench_parts.sp

* supplies and references through 100 ohm and decoupling
vvdd vdd 0 {vdd}
vrefp refp_source 0 0.5
xrefp vrefp refp_source 0 bench_reference
vrefn refn_source 0 0
xrefn vrefn refn_source 0 bench_reference
vvcm vcm_source 0 1.45
xvcm vcm vcm_source 0 bench_reference

* column: 0.3 V for the N array's steps, then 0.1 V and 0.6 V for the match
vcol col_source 0 pwl(0 0.3 2.9u 0.3 2.901u 0.1 3.4u 0.1 3.401u 0.6)
rcol col_source col 500
xline col 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* gate lines through 500 ohm with 1 ns edges, timed as the drivers make them
* The plates join the column 4 ns after the references let go, and leave it
* 3 ns after the sampler opens, 4 ns before the references close again.
vsamp_p samp_p_source 0 pwl(0 {vdd} 3.0u {vdd} 3.001u 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 3.7u 0 3.701u {vdd})
vsamp_n samp_n_source 0 pwl(0 {vdd} 20n {vdd} 21n 0 200n 0 201n {vdd} 3.0u {vdd} 3.001u 0 3.2u 0 3.201u {vdd} 3.5u {vdd} 3.501u 0 3.7u 0 3.701u {vdd})
vbot_p bot_p_source 0 pwl(0 0 3.004u 0 3.005u {vdd} 3.203u {vdd} 3.204u 0 3.504u 0 3.505u {vdd} 3.703u {vdd} 3.704u 0)
vlate_p late_p_source 0 pwl(0 0 3.0u 0 3.001u {vdd} 3.207u {vdd} 3.208u 0 3.5u 0 3.501u {vdd} 3.707u {vdd} 3.708u 0)
vbot_n bot_n_source 0 pwl(0 0 24n 0 25n {vdd} 203n {vdd} 204n 0 3.004u 0 3.005u {vdd} 3.203u {vdd} 3.204u 0 3.504u 0 3.505u {vdd} 3.703u {vdd} 3.704u 0)
vlate_n late_n_source 0 pwl(0 {vdd} 207n {vdd} 208n 0 3.0u 0 3.001u {vdd} 3.207u {vdd} 3.208u 0 3.5u 0 3.501u {vdd} 3.707u {vdd} 3.708u 0)
rsamp_p samp_p_source samp_p_gb 500
rsamp_n samp_n_source samp_n_gb 500
rbot_p bot_p_source bot_p_g 500
rlate_p late_p_source bot_late_p_g 500
rbot_n bot_n_source bot_n_g 500
rlate_n late_n_source bot_late_n_g 500
rcol_rst col_rst_g 0 500

* code lines: each bit alone for 100 ns between 100 ns of code 0, from 300 ns,
* then code 8 for the match, so that both arrays hold their 8-unit group on VREFP
vd0 d0_source 0 pwl(0 0 400n 0 401n {vdd} 500n {vdd} 501n 0)
vd1 d1_source 0 pwl(0 0 600n 0 601n {vdd} 700n {vdd} 701n 0)
vd2 d2_source 0 pwl(0 0 800n 0 801n {vdd} 900n {vdd} 901n 0)
vd3 d3_source 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0 2.9u 0 2.901u {vdd})
vd4 d4_source 0 pwl(0 0 1200n 0 1201n {vdd} 1300n {vdd} 1301n 0)
vd5 d5_source 0 pwl(0 0 1400n 0 1401n {vdd} 1500n {vdd} 1501n 0)
vd6 d6_source 0 pwl(0 0 1600n 0 1601n {vdd} 1700n {vdd} 1701n 0)
vd7 d7_source 0 pwl(0 0 1800n 0 1801n {vdd} 1900n {vdd} 1901n 0)
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
rd6 d6_source d6 1k
rd7 d7_source d7 1k

* samplers of the channel, and the two arrays
xswitches col topp topn vcm col_rst_g samp_p_gb samp_n_gb vdd 0 nerca_switches
xhold topp col vrefp vrefn bot_p_g bot_late_p_g vdd 0 nerca_hold
xcdac topn col vrefp vrefn bot_n_g bot_late_n_g d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 nerca_cdac

.option method=gear reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(topp) v(topn) v(col)
tran 1n 3.9u 0 2n

* N top plate 10 ns before each code change: code 0 at 390, 590, ... 1990 ns and
* each bit k alone at 490 + 200 k ns
meas tran zero_0 find v(topn) at=390n
meas tran zero_1 find v(topn) at=590n
meas tran zero_2 find v(topn) at=790n
meas tran zero_3 find v(topn) at=990n
meas tran zero_4 find v(topn) at=1190n
meas tran zero_5 find v(topn) at=1390n
meas tran zero_6 find v(topn) at=1590n
meas tran zero_7 find v(topn) at=1790n
meas tran zero_8 find v(topn) at=1990n
meas tran on_0 find v(topn) at=490n
meas tran on_1 find v(topn) at=690n
meas tran on_2 find v(topn) at=890n
meas tran on_3 find v(topn) at=1090n
meas tran on_4 find v(topn) at=1290n
meas tran on_5 find v(topn) at=1490n
meas tran on_6 find v(topn) at=1690n
meas tran on_7 find v(topn) at=1890n

* each group's step against the mean of the code-0 levels either side, in mV
let step_mv_0 = (on_0 - (zero_0 + zero_1) / 2) * 1e3
let step_mv_1 = (on_1 - (zero_1 + zero_2) / 2) * 1e3
let step_mv_2 = (on_2 - (zero_2 + zero_3) / 2) * 1e3
let step_mv_3 = (on_3 - (zero_3 + zero_4) / 2) * 1e3
let step_mv_4 = (on_4 - (zero_4 + zero_5) / 2) * 1e3
let step_mv_5 = (on_5 - (zero_5 + zero_6) / 2) * 1e3
let step_mv_6 = (on_6 - (zero_6 + zero_7) / 2) * 1e3
let step_mv_7 = (on_7 - (zero_7 + zero_8) / 2) * 1e3
print step_mv_0 step_mv_1 step_mv_2 step_mv_3 step_mv_4 step_mv_5 step_mv_6 step_mv_7

* attenuation of each array from the same column step, read 100 ns after release
meas tran col_low find v(col) at=3.2u
meas tran col_high find v(col) at=3.7u
meas tran p_low find v(topp) at=3.3u
meas tran p_high find v(topp) at=3.8u
meas tran n_low find v(topn) at=3.3u
meas tran n_high find v(topn) at=3.8u
let attenuation_p = (p_low - p_high) / (col_high - col_low)
let attenuation_n = (n_low - n_high) / (col_high - col_low)

* difference over the 0.5 V range, in LSB of 0.5 V / 256
let match_lsb = abs(attenuation_p - attenuation_n) * 256
print attenuation_p attenuation_n match_lsb
.endc
.end
