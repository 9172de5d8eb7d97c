NERCA switch overdrive

* column reset level from the architecture's level table
.param vrefp=0.5 vcm=1.45 vcolr={vdd < 1.7 ? 0.65 : vdd < 1.9 ? 0.79 : 0.85}

* supply and levels through their bench impedance
Vdd vdd 0 {vdd}
Vrefps vrefps 0 {vrefp}
Rrefp vrefps vrefp 100
Vrefns vrefns 0 0
Rrefn vrefns vrefn 100
Vcms vcms 0 {vcm}
Rcm vcms vcm 100
Vcols cols 0 {vcolr}
Rcol cols col 20k

* array A on its references with D7 set, array B on the column, its top plate sampled
Xsw col topa topb vcm 0 0 0 vdd 0 nerca_switches
Xa topa cola vrefp vrefn 0 0 vdd 0 0 0 0 0 0 0 vdd 0 nerca_cdac
Xb topb col vrefp vrefn vdd vdd 0 0 0 0 0 0 0 0 vdd 0 nerca_cdac
Rcola cola 0 1meg

.control
set num_threads=1
op

* take gate drive above threshold, with body effect, in mV
let vov_refp_mv = (@m.xa.xm7refp.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xa.xm7refp.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let vov_col_mv = (@m.xb.xm7col.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xb.xm7col.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let vov_col_lsb_mv = (@m.xb.xm0col.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xb.xm0col.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let vov_samp_mv = (abs(@m.xsw.xmsn.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xsw.xmsn.msky130_fd_pr__pfet_01v8[vth])) * 1e3
let vov_least_mv = min(vov_refp_mv, min(vov_col_mv, min(vov_col_lsb_mv, vov_samp_mv)))
print v(col) v(xa.b7) vov_refp_mv vov_col_mv vov_col_lsb_mv vov_samp_mv vov_least_mv
.endc
.end
