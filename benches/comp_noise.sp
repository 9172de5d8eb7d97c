NERCA comparator input noise, integration-phase estimate

.param cm=1.0

* supply
Vdd vdd 0 {vdd}

* integration time from a clocked copy
Vclk clks 0 PULSE(0 {vdd} 10n 0.2n 0.2n 80n 200n)
Rclk clks clk 300
Vcm cm 0 {cm}
Vdm inpt cm DC 0.5m
Xtime inpt cm clk outt vdd 0 nerca_comp
Coutt outt 0 2f

* Hold a second copy in its integration phase: clock high, latch nodes held at VDD.
* The noiseless 1 ohm resistors turn the pair's differential current into a voltage.
Vinp inp 0 DC {cm} AC 1
Xhold inp cm vdd outh vdd 0 nerca_comp
Rsp xhold.lp vdd 1 noisy=0
Rsn xhold.ln vdd 1 noisy=0
Couth outh 0 2f

.control
set num_threads=1

* integration ends when the latch nodes have fallen by about a PMOS threshold
tran 0.01n 100n
let vh = v(vdd)[0] / 2
let vend = v(vdd)[0] - 0.45
let latch_cm = (v(xtime.lp) + v(xtime.ln)) / 2
meas tran tint TRIG v(clk) VAL=$&vh RISE=1 TARG latch_cm VAL=$&vend FALL=1

* weight the input-referred density by the integrate-and-dump response
noise v(xhold.lp, xhold.ln) vinp dec 20 100k 100G
setplot noise1
let x = pi * frequency * tran1.tint
let window = (sin(x) / x)^2
let total = integ(inoise_spectrum^2 * window)
let noise_uv = sqrt(total[length(total) - 1]) * 1e6
let tint_ns = tran1.tint * 1e9
* density at 100 MHz
let white_nv = inoise_spectrum[60] * 1e9
print tint_ns white_nv noise_uv
.endc
.end
