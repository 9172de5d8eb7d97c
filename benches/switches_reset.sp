NERCA column reset settling

.param vrefp=0.5 vcm=1.45 vstart=0.9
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

* gate drivers: N array on the column and sampling, P array holding, reset from 10 ns
Vcolrst colrsts 0 PWL(0 0 10n 0 {10n+tedge} {vdd})
Rcolrst colrsts col_rst_g {rdrive}
Vhigh highs 0 {vdd}
Rhigh highs high {rdrive}
Vlow lows 0 0
Rlow lows low {rdrive}

* line, switches and both arrays
Xline col 0 nerca_colline
Xsw col topp topn vcm col_rst_g high low vdd 0 nerca_switches
Xp topp col vrefp vrefn low low vdd 0 nerca_hold
Xn topn col vrefp vrefn high high vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 nerca_cdac

* comparator input estimate
Ccmpp topp 0 10f
Ccmpn topn 0 10f

* column and N bottom plates left at 0.9 V by the last sample
.ic v(col)={vstart}

.control
set num_threads=1
save v(vdd) v(col) v(xn.b7) v(xn.b0) v(col_rst_g)
tran 1n 520n

* check the level before the reset
meas tran col_start find v(col) at=9n
meas tran msb_start find v(xn.b7) at=9n

* measure what is left 500 ns after the gate edge
meas tran col_end find v(col) at=510n
meas tran msb_end find v(xn.b7) at=510n
meas tran lsb_end find v(xn.b0) at=510n
let reset_residual_uv = max(abs(col_end), max(abs(msb_end), abs(lsb_end))) * 1e6
print reset_residual_uv

* time the MSB bottom plate to 0.1 mV
meas tran settle when v(xn.b7)=100u fall=last
let reset_settle_ns = (settle - 10n) * 1e9
print reset_settle_ns
.endc
.end
