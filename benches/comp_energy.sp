NERCA comparator energy for one conversion

.param cm=1.0 tcyc=500n

* supply and clock, second half of each cycle
Vdd vdd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tcyc/2} 0.2n 0.2n {tcyc/2-0.2n} {tcyc})
Rclk clks clk 300

* search-like input: halving steps with alternating sign
Vinp inps 0 PWL(0 {cm+0.064} {1*tcyc} {cm+0.064} {1*tcyc+1n} {cm-0.032} {2*tcyc} {cm-0.032} {2*tcyc+1n} {cm+0.016} {3*tcyc} {cm+0.016} {3*tcyc+1n} {cm-0.008} {4*tcyc} {cm-0.008} {4*tcyc+1n} {cm+0.004} {5*tcyc} {cm+0.004} {5*tcyc+1n} {cm-0.002} {6*tcyc} {cm-0.002} {6*tcyc+1n} {cm+0.001} {7*tcyc} {cm+0.001} {7*tcyc+1n} {cm-0.0005})
Rinp inps inp 1k
Rinn inns inn 1k
Vinn inns 0 {cm}
* array top-plate estimates
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn clk out vdd 0 nerca_comp
* controller input estimate
Cout out 0 2f

.control
set num_threads=1
tran 0.05n 4000n
let supply = v(vdd)[0]
let power = -i(vdd) * supply

* eight decisions and the idle draw between them
meas tran energy INTEG power FROM=0 TO=4000n
meas tran idle INTEG power FROM=100n TO=200n
let energy_pj = energy * 1e12
let decision_pj = energy_pj / 8
let leakage_pj = idle * 1e12 / 100n * 4000n

* clock input capacitance from the charge of one rising edge
meas tran clk_charge INTEG i(vclk) FROM=240n TO=260n
let clk_cap_ff = -clk_charge / supply * 1e15
print energy_pj decision_pj leakage_pj clk_cap_ff
.endc
.end
