NERCA readout noise, three .noise estimates

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so each term is a .noise estimate of one phase, held at the bias
* that the phase has at the sampling instant or in the decision.

* levels and the estimate's constants
.param follower_current=0.15u
.csparam interval=2e-6
.csparam attenuation=0.976
.param cm=1.0

vvdd vdd 0 {vdd}
vvcm vcm 0 dc 1.45 ac 1
vrefp vrefp 0 0.5
vrefn vrefn 0 0

* follower: held at its sampling-instant current (C dV/dt) by a bench sink,
* loaded by the column line and one array sampling through its PMOS sampler
vpd pd_source 0 dc {vpix} ac 1
rpd pd_source pd 1k
xpixel vdd vpix_off pd col vdd vdd 0 nerca_pixel
vpix_off vpix_off 0 {vpix}
xline col 0 nerca_colline
xfollower_switches col top_follower top_unused vcm 0 0 vdd vdd 0 nerca_switches
xfollower_array top_follower col vrefp vrefn vdd vdd 0 0 0 0 0 0 0 0 vdd 0 nerca_cdac
ifollower col 0 {follower_current}

* sampler: its PMOS onto one array's 256 units lumped in one kit MIM, bottom
* plate at AC ground, so the estimate holds the sampler's kT/C and not the
* bottom-plate switches' noise above the sampler's bandwidth
xsampler_switches column_held top_sampled top_other vcm 0 0 vdd vdd 0 nerca_switches
xsampler_array top_sampled column_held sky130_fd_pr__cap_mim_m3_1 W=20.8 L=20.8 MF=1 m=1
vcolumn_held column_held 0 0.5

* comparator: a copy held in its integration phase, clock high, latch nodes
* held at VDD through noiseless 1 ohm resistors that turn the pair's current
* into a voltage; a clocked copy gives the integration time
vclock clock_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 80n 200n)
rclock clock_source clock 300
vcm_comparator cm_node 0 {cm}
vdifference input_timed cm_node dc 0.5m
xtimed input_timed cm_node clock out_timed vdd 0 nerca_comp
cout_timed out_timed 0 5f
vinput input_held 0 dc {cm} ac 1
xheld input_held cm_node vdd out_held vdd 0 nerca_comp
rheld_p xheld.lp vdd 1 noisy=0
rheld_n xheld.ln vdd 1 noisy=0
cout_held out_held 0 5f

.control
set num_threads=1

* follower gain at the bias point
tf v(col) vpd
set gain = "$&transfer_function"

* follower noise through double sampling, 2 sin(pi f T) between the samples
noise v(col) vpd dec 20 1k 10g
setplot noise1
let shaped = onoise_spectrum^2 * 4 * sin(pi * frequency * interval)^2
let follower_total = integ(shaped)
let follower_mv = sqrt(follower_total[length(follower_total) - 1]) / $gain * 1000
set follower = "$&follower_mv"

* sampler kT/C, one for each array
noise v(top_sampled) vvcm dec 20 1k 100g
setplot noise3
let sampler_total = integ(onoise_spectrum^2)
let sampler_mv = sqrt(2 * sampler_total[length(sampler_total) - 1]) / (attenuation * $gain) * 1000
set sampler = "$&sampler_mv"

* comparator integration time from the clocked copy, then its windowed input noise
tran 0.01n 100n
let half_supply = v(vdd)[0] / 2
let latch_fall = v(vdd)[0] - 0.45
let latch_common = (v(xtimed.lp) + v(xtimed.ln)) / 2
meas tran integration_time trig v(clock) val=$&half_supply rise=1 targ latch_common val=$&latch_fall fall=1
set window_time = "$&integration_time"
noise v(xheld.lp, xheld.ln) vinput dec 20 100k 100g
setplot noise5
let x = pi * frequency * $window_time
let window = (sin(x) / x)^2
let comparator_total = integ(inoise_spectrum^2 * window)
let comparator_mv = sqrt(comparator_total[length(comparator_total) - 1]) / (attenuation * $gain) * 1000
set comparator = "$&comparator_mv"

* sum of the three terms, referred to the photodiode
let follower_term_mv = $follower
let sampler_term_mv = $sampler
let comparator_term_mv = $comparator
let readout_mv = sqrt(follower_term_mv^2 + sampler_term_mv^2 + comparator_term_mv^2)
print follower_term_mv sampler_term_mv comparator_term_mv readout_mv
.endc
.end
