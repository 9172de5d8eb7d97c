NERCA drivers timing

* supplies, the comparator on its own so only the drivers are measured
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* controller lines through 1 kohm, 1 ns edges
Vcr cr_s 0 PWL(0 0 20n 0 21n {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd} 380n {vdd} 381n 0)
Vsel sel_s 0 PWL(0 0 100n 0 101n {vdd} 180n {vdd} 181n 0 380n 0 381n {vdd} 460n {vdd} 461n 0)
Vpr pr_s 0 PWL(0 0 220n 0 221n {vdd} 260n {vdd} 261n 0)
Vsp sp_s 0 PWL(0 0 20n 0 21n {vdd} 180n {vdd} 181n 0)
Vsn sn_s 0 PWL(0 0 300n 0 301n {vdd} 460n {vdd} 461n 0)
Vclk ck_s 0 PWL(0 0 500n 0 501n {vdd} 520n {vdd} 521n 0 540n 0 541n {vdd} 560n {vdd} 561n 0)
Rcr cr_s cr 1k
Rsel sel_s sel 1k
Rpr pr_s pr 1k
Rsp sp_s sp 1k
Rbp sp_s bp 1k
Rsn sn_s sn 1k
Rbn sn_s bn 1k
Rclk ck_s ck 1k

Xdut cr sel pr sp sn bp bn ck
+ col_rst_g sel_g rst_gb samp_p_gb samp_n_gb bot_p_g bot_late_p_g bot_n_g bot_late_n_g cmp_clk_g
+ vdd 0 nerca_drivers

* gate loads: column reset, pixel select (kit device), pixel reset, samplers
Ccr col_rst_g 0 5f
Xsel 0 sel_g 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Cpr rst_gb 0 5f
Csp samp_p_gb 0 10f
Csn samp_n_gb 0 10f
* nine column switches an array, the held array's reference gate and the searched array's nine decodes
Cbp bot_p_g 0 30f
Cbn bot_n_g 0 30f
Clp bot_late_p_g 0 3f
Cln bot_late_n_g 0 20f
* comparator clock
Xcmp inp inn cmp_clk_g cmp_out vddc 0 nerca_comp
Vinp inp 0 1.0
Vinn inn 0 1.0

.control
set num_threads=1
tran 0.05n 600n
let vh = v(vdd)[0] / 2
let vl = v(vdd)[0] * 0.1
let vu = v(vdd)[0] * 0.9

* delays, 50 % to 50 %
meas tran col_rst_fall TRIG v(cr) VAL=$&vh FALL=1 TARG v(col_rst_g) VAL=$&vh FALL=1
meas tran sel_rise TRIG v(sel) VAL=$&vh RISE=1 TARG v(sel_g) VAL=$&vh RISE=1
meas tran sel_fall TRIG v(sel) VAL=$&vh FALL=1 TARG v(sel_g) VAL=$&vh FALL=1
meas tran rst_fall TRIG v(pr) VAL=$&vh RISE=1 TARG v(rst_gb) VAL=$&vh FALL=1
meas tran samp_rise TRIG v(sp) VAL=$&vh FALL=1 TARG v(samp_p_gb) VAL=$&vh RISE=1
meas tran bot_rise TRIG v(bp) VAL=$&vh RISE=1 TARG v(bot_p_g) VAL=$&vh RISE=1
meas tran bot_fall TRIG v(bp) VAL=$&vh FALL=1 TARG v(bot_p_g) VAL=$&vh FALL=1
meas tran late_rise TRIG v(bp) VAL=$&vh RISE=1 TARG v(bot_late_p_g) VAL=$&vh RISE=1
meas tran late_fall TRIG v(bp) VAL=$&vh FALL=1 TARG v(bot_late_p_g) VAL=$&vh FALL=1
meas tran clk_rise TRIG v(ck) VAL=$&vh RISE=1 TARG v(cmp_clk_g) VAL=$&vh RISE=1

* sampler edge, 10 % to 90 %
meas tran samp_edge TRIG v(samp_p_gb) VAL=$&vl RISE=1 TARG v(samp_p_gb) VAL=$&vu RISE=1
meas tran clk_edge TRIG v(cmp_clk_g) VAL=$&vl RISE=1 TARG v(cmp_clk_g) VAL=$&vu RISE=1

* break before make: the opening edge's end to the closing edge's start
meas tran gap_sel_1 TRIG v(col_rst_g) VAL=$&vl FALL=1 TARG v(sel_g) VAL=$&vl RISE=1
meas tran gap_sel_2 TRIG v(col_rst_g) VAL=$&vl FALL=2 TARG v(sel_g) VAL=$&vl RISE=2
meas tran gap_samp_p TRIG v(samp_p_gb) VAL=$&vu RISE=1 TARG v(bot_p_g) VAL=$&vu FALL=1
meas tran gap_samp_n TRIG v(samp_n_gb) VAL=$&vu RISE=1 TARG v(bot_n_g) VAL=$&vu FALL=1
meas tran gap_on_p TRIG v(bot_late_p_g) VAL=$&vu RISE=1 TARG v(bot_p_g) VAL=$&vl RISE=1
meas tran gap_on_n TRIG v(bot_late_n_g) VAL=$&vu RISE=1 TARG v(bot_n_g) VAL=$&vl RISE=1
meas tran gap_off_p TRIG v(bot_p_g) VAL=$&vl FALL=1 TARG v(bot_late_p_g) VAL=$&vu FALL=1
meas tran gap_off_n TRIG v(bot_n_g) VAL=$&vl FALL=1 TARG v(bot_late_n_g) VAL=$&vu FALL=1

* the select must start to fall only once the sampler is open, because its
* gate overlap pulls the column down as it falls
meas tran gap_sel_fall_p TRIG v(samp_p_gb) VAL=$&vu RISE=1 TARG v(sel_g) VAL=$&vu FALL=1
meas tran gap_sel_fall_n TRIG v(samp_n_gb) VAL=$&vu RISE=1 TARG v(sel_g) VAL=$&vu FALL=2

let ns = 1e9
let sel_gap_ns = min(gap_sel_1, gap_sel_2) * ns
let samp_gap_ns = min(gap_samp_p, gap_samp_n) * ns
let bot_on_gap_ns = min(gap_on_p, gap_on_n) * ns
let bot_off_gap_ns = min(gap_off_p, gap_off_n) * ns
let sel_fall_gap_ns = min(gap_sel_fall_p, gap_sel_fall_n) * ns
let col_rst_fall_ns = col_rst_fall * ns
let sel_rise_ns = sel_rise * ns
let sel_fall_ns = sel_fall * ns
let rst_fall_ns = rst_fall * ns
let samp_rise_ns = samp_rise * ns
let samp_edge_ns = samp_edge * ns
let bot_rise_ns = bot_rise * ns
let bot_fall_ns = bot_fall * ns
let late_rise_ns = late_rise * ns
let late_fall_ns = late_fall * ns
let clk_rise_ns = clk_rise * ns
let clk_edge_ns = clk_edge * ns
print sel_gap_ns samp_gap_ns bot_on_gap_ns bot_off_gap_ns sel_fall_gap_ns
print col_rst_fall_ns sel_rise_ns sel_fall_ns rst_fall_ns samp_rise_ns samp_edge_ns
print bot_rise_ns bot_fall_ns late_rise_ns late_fall_ns clk_rise_ns clk_edge_ns
.endc
.end
