NERCA drivers energy for one conversion

.param tc=500n

* supplies, the comparator on its own so only the drivers are measured
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* one conversion of 14 cycles through 1 kohm, 1 ns edges
Vcr cr_s 0 PWL(0 0 1n {vdd} {tc} {vdd} {tc+1n} 0 {4*tc} 0 {4*tc+1n} {vdd} {5*tc} {vdd} {5*tc+1n} 0)
Vsel sel_s 0 PWL(0 0 {tc} 0 {tc+1n} {vdd} {2*tc} {vdd} {2*tc+1n} 0 {5*tc} 0 {5*tc+1n} {vdd} {6*tc} {vdd} {6*tc+1n} 0)
Vpr pr_s 0 PWL(0 0 {2.5*tc} 0 {2.5*tc+1n} {vdd} {4*tc} {vdd} {4*tc+1n} 0)
Vsp sp_s 0 PWL(0 0 1n {vdd} {2*tc} {vdd} {2*tc+1n} 0)
Vsn sn_s 0 PWL(0 0 {4*tc} 0 {4*tc+1n} {vdd} {6*tc} {vdd} {6*tc+1n} 0)
Vclk ck_s 0 PULSE(0 {vdd} {6.5*tc} 1n 1n {tc/2-1n} {tc} 8)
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
tran 1n 7u
let supply = v(vdd)[0]
let power = -i(vdd) * supply
meas tran energy INTEG power FROM=0 TO=7u
meas tran idle INTEG power FROM=100n TO=400n
let energy_pj = energy * 1e12
let leakage_pj = idle * 1e12 / 300n * 7u
print energy_pj leakage_pj
.endc
.end
