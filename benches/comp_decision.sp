NERCA comparator decision time

.param cm=1.0 dv=1m

* supply and a 100 ns clock
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
Rclk clks clk 300

* inputs change while the clock is low: +dv, -dv, +dv, -0.25 V, +0.25 V
Vinp inps 0 PWL(0 {cm+dv/2} 105n {cm+dv/2} 106n {cm-dv/2} 205n {cm-dv/2} 206n {cm+dv/2} 305n {cm+dv/2} 306n {cm-0.125} 405n {cm-0.125} 406n {cm+0.125})
Vinn inns 0 PWL(0 {cm-dv/2} 105n {cm-dv/2} 106n {cm+dv/2} 205n {cm+dv/2} 206n {cm-dv/2} 305n {cm-dv/2} 306n {cm+0.125} 405n {cm+0.125} 406n {cm-0.125})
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
tran 0.02n 500n
let vh = v(vdd)[0] / 2

* decision time for a 1 mV input, both output edges
meas tran tfall TRIG v(clk) VAL=$&vh RISE=1 TD=140n TARG v(out) VAL=$&vh FALL=1 TD=140n
meas tran trise TRIG v(clk) VAL=$&vh RISE=1 TD=240n TARG v(out) VAL=$&vh RISE=1 TD=240n
let delay_ns = max(tfall, trise) * 1e9

* sample the output before each clock edge
meas tran out0 FIND v(out) AT=0
meas tran out1 FIND v(out) AT=99n
meas tran out2 FIND v(out) AT=199n
meas tran out3 FIND v(out) AT=299n
meas tran out4 FIND v(out) AT=399n
meas tran out5 FIND v(out) AT=499n

* count wrong decisions and a start away from both rails
let errors = (out1 lt vh) + (out2 gt vh) + (out3 lt vh) + (out4 gt vh) + (out5 lt vh)
let start_undefined = (out0 gt 0.2 * v(vdd)[0]) * (out0 lt 0.8 * v(vdd)[0])
print delay_ns errors start_undefined
.endc
.end
