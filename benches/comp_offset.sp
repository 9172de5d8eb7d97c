NERCA comparator offset

.param cm=1.0 tclk=100n span=30m ncyc=60
.csparam tclk={tclk}
.csparam span={span}
.csparam ncyc={ncyc}

* supply and clock
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tclk/2} 0.2n 0.2n {tclk/2-0.2n} {tclk})
Rclk clks clk 300

* slow differential ramp through the trip point
Vinp inps 0 PWL(0 {cm-span/2} {ncyc*tclk} {cm+span/2})
Vinn inns 0 {cm}
Rinp inps inp 1k
Rinn inns inn 1k
* array top-plate estimates
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn clk out vdd 0 nerca_comp
* controller input estimate
Cout out 0 2f

.control
set num_threads=1
* a step above 0.5 ns lets the SR latch take false flips in the integration
tran 0.2n 6u
let vh = v(vdd)[0] / 2
meas tran tflip WHEN v(out)=$&vh RISE=1 TD=120n

* take the trip point half a step below the first edge decided high
let step = span / ncyc
let edge = floor((tflip - tclk / 2) / tclk)
let offset_mv = (-span / 2 + (edge + 0.5) * step - step / 2) * 1e3
print offset_mv
.endc
.end
