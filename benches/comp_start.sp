NERCA comparator start on a supply ramp

.param cm=1.0

* supply ramp with the clock low, then one decision
Vdd vdd 0 PWL(0 0 1u {vdd})
Vclk clks 0 PWL(0 0 1.5u 0 1.5002u {vdd} 1.6u {vdd} 1.6002u 0)
Rclk clks clk 300
Vinp inps 0 PWL(0 0 1u {cm+0.5m})
Vinn inns 0 PWL(0 0 1u {cm-0.5m})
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
tran 1n 2u
let vdd_end = v(vdd)[length(v(vdd)) - 1]

* latch state before the first clock
meas tran out_ramp FIND v(out) AT=1.4u
meas tran lp_ramp FIND v(xdut.lp) AT=1.4u
meas tran ln_ramp FIND v(xdut.ln) AT=1.4u
meas tran out_first FIND v(out) AT=1.9u
let low = 0.2 * vdd_end
let high = 0.8 * vdd_end
let start_undefined = (out_ramp gt low) * (out_ramp lt high) + (lp_ramp lt high) + (ln_ramp lt high)
let errors = out_first lt vdd_end / 2
print start_undefined errors
.endc
.end
