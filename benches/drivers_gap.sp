NERCA drivers bottom-plate gap

.include $ROOT/benches/lib/bench_parts.sp

* The column line is a bench load in every configuration. The arrays come from
* the configuration's own cells, extracted, which take the place of these copies.
.include $ROOT/build/xschem/nerca_colline.spice
.include $ROOT/build/xschem/nerca_hold.spice
.include $ROOT/build/xschem/nerca_cdac.spice

.csparam low={0.1 * vdd}
.csparam high={0.9 * vdd}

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

* controller lines, cycle k from (k-1) * 500 ns after 200 ns, 1 ns edges through 1 kohm
* Cycles 1 to 6 of a conversion: each array's column reset and sample, the pixel
* reset from the falling clock edge in cycle 3. The comparator clock stays low.
vcol_rst col_rst_source 0 pwl(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0 2.2u 0 2.201u {vdd} 2.7u {vdd} 2.701u 0)
vsel sel_source 0 pwl(0 0 700n 0 701n {vdd} 1.2u {vdd} 1.201u 0 2.7u 0 2.701u {vdd} 3.2u {vdd} 3.201u 0)
vpix_rst pix_rst_source 0 pwl(0 0 1.45u 0 1.451u {vdd} 2.2u {vdd} 2.201u 0)
vsamp_p samp_p_source 0 pwl(0 0 200n 0 201n {vdd} 1.2u {vdd} 1.201u 0)
vbot_p bot_p_source 0 pwl(0 0 200n 0 201n {vdd} 1.2u {vdd} 1.201u 0)
vsamp_n samp_n_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
vbot_n bot_n_source 0 pwl(0 0 2.2u 0 2.201u {vdd} 3.2u {vdd} 3.201u 0)
rcol_rst col_rst_source col_rst 1k
rsel sel_source sel 1k
rpix_rst pix_rst_source pix_rst 1k
rsamp_p samp_p_source samp_p 1k
rbot_p bot_p_source bot_p 1k
rsamp_n samp_n_source samp_n 1k
rbot_n bot_n_source bot_n 1k
rcmp_clk cmp_clk 0 1k

xdrivers col_rst sel pix_rst samp_p samp_n bot_p bot_n cmp_clk
+ col_rst_g sel_g rst_gb samp_p_gb samp_n_gb bot_p_g bot_late_p_g bot_n_g bot_late_n_g cmp_clk_g
+ vdd 0 nerca_drivers

* the channel's blocks on the gate lines, joined as in the channel
* The N array holds a code of 0 through the double sample. Either NOR of each
* decode pair has its PMOS stack on at any code, so the load on BOT_LATE_N_G is
* the same for every code.
xpixel vddpix vpix pd col rst_gb sel_g 0 nerca_pixel
xphotodiode pd 0 bench_photodiode
xline col 0 nerca_colline
xswitches col topp topn vcm col_rst_g samp_p_gb samp_n_gb vdd 0 nerca_switches
xhold topp col vrefp vrefn bot_p_g bot_late_p_g vdd 0 nerca_hold
xcdac topn col vrefp vrefn bot_n_g bot_late_n_g 0 0 0 0 0 0 0 0 vdd 0 nerca_cdac
xcomp topp topn cmp_clk_g cmp_out vdd 0 nerca_comp
ccmp_out cmp_out 0 5f

* Route from the drivers to each block, which no layout holds yet: about 10 fF
* a short line, 15 fF along an array's switch edge, 20 fF for the select's row line.
cw_col_rst col_rst_g 0 10f
cw_sel sel_g 0 20f
cw_pix_rst rst_gb 0 10f
cw_samp_p samp_p_gb 0 10f
cw_samp_n samp_n_gb 0 10f
cw_bot_p bot_p_g 0 15f
cw_bot_late_p bot_late_p_g 0 15f
cw_bot_n bot_n_g 0 15f
cw_bot_late_n bot_late_n_g 0 15f
cw_cmp_clk cmp_clk_g 0 10f

* dark pixel, reset at the start
.ic v(pd)={vpix}

* At the default tolerance the steps across the output edges reach the 0.5 ns limit
* and the gaps read up to 0.2 ns short. At 1e-4 they are within 0.015 ns of a run
* with 20 ps steps.
.option reltol=1e-4

.control
set num_threads=1

save v(col_rst_g) v(sel_g) v(samp_p_gb) v(samp_n_gb) v(bot_p_g) v(bot_late_p_g) v(bot_n_g) v(bot_late_n_g)
tran 0.05n 3.3u 0 0.5n

* Bottom plates join the column once the reference side is off, and leave it before the
* reference side turns back on: BOT_LATE_G at 90 % against BOT_G at 10 %.
meas tran gap_on_p TRIG v(bot_late_p_g) VAL=$&high RISE=1 TARG v(bot_p_g) VAL=$&low RISE=1
meas tran gap_off_p TRIG v(bot_p_g) VAL=$&low FALL=1 TARG v(bot_late_p_g) VAL=$&high FALL=1
meas tran gap_on_n TRIG v(bot_late_n_g) VAL=$&high RISE=1 TARG v(bot_n_g) VAL=$&low RISE=1
meas tran gap_off_n TRIG v(bot_n_g) VAL=$&low FALL=1 TARG v(bot_late_n_g) VAL=$&high FALL=1

* the column reset, samplers and select around the two samples
meas tran gap_sel_p TRIG v(col_rst_g) VAL=$&low FALL=1 TARG v(sel_g) VAL=$&low RISE=1
meas tran gap_sel_n TRIG v(col_rst_g) VAL=$&low FALL=2 TARG v(sel_g) VAL=$&low RISE=2
meas tran gap_samp_p TRIG v(samp_p_gb) VAL=$&high RISE=1 TARG v(bot_p_g) VAL=$&high FALL=1
meas tran gap_samp_n TRIG v(samp_n_gb) VAL=$&high RISE=1 TARG v(bot_n_g) VAL=$&high FALL=1
meas tran gap_sel_fall_p TRIG v(samp_p_gb) VAL=$&high RISE=1 TARG v(sel_g) VAL=$&high FALL=1
meas tran gap_sel_fall_n TRIG v(samp_n_gb) VAL=$&high RISE=1 TARG v(sel_g) VAL=$&high FALL=2

let ns = 1e9
let bot_on_p_ns = gap_on_p * ns
let bot_off_p_ns = gap_off_p * ns
let bot_on_n_ns = gap_on_n * ns
let bot_off_n_ns = gap_off_n * ns
let gap_ns = min(min(bot_on_p_ns, bot_off_p_ns), min(bot_on_n_ns, bot_off_n_ns))
let sel_gap_ns = min(gap_sel_p, gap_sel_n) * ns
let samp_gap_ns = min(gap_samp_p, gap_samp_n) * ns
let sel_fall_gap_ns = min(gap_sel_fall_p, gap_sel_fall_n) * ns
print gap_ns bot_on_p_ns bot_off_p_ns bot_on_n_ns bot_off_n_ns
print sel_gap_ns samp_gap_ns sel_fall_gap_ns
.endc
.end
