# NERCA

NERCA is a column readout channel for an always-on, motion-triggered vision sensor on SKY130. It reads one 3T pixel through a dynamic source follower and converts the double-sampled pixel signal to 8 bits in 14 cycles of a 2 MHz clock (143 kS/s), from 1.62 to 1.98 V and -40 to 85 C.

The column has no current sink. A reset switch grounds the column line, the selected pixel's follower then charges the line and one capacitor array for 0.5 us, and the array's top plate is opened at that instant. The follower draws no static current, which is the point of the design. The signal level is held on the P array and the reset level on the N array, and a successive-approximation search on the N array, judged by a StrongARM comparator, finds the code.

```
  photodiode    nerca_pixel            nerca_colline     +-- nerca_cdac P (signal, held) --TOPP--+
  (testbench) --PD--> reset, follower, --COL-- 1 pF line +                                        +--> nerca_comp --> cmp_out
                      select           nerca_switches    +-- nerca_cdac N (reset, searched) -TOPN-+
                                       column reset,            ^ D7..D0, BOT_G, BOT_LATE_G
                                       top-plate samplers       |
  clock, references --> nerca_ctrl (SystemVerilog, d_cosim) --> nerca_drivers --> every switch gate
```

## Results

RESULTS_TABLE

## Using it

You need the tools that this machine provides: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Tcl 8.6 with tcllib, and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the 16-step photodiode ramp through the whole channel at the typical corner and print its codes:

    make ramp

Run the tests (unit tests, the controller's testbench, the d_cosim smoke test and the whole sign-off). This is the command that CI runs:

    make test

`make blocks` runs the block benches (array settling, switch overdrive, comparator delay, noise, offset and energy, driver timing) at every corner. They hold each block to its own budget and are not part of the sign-off.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics; nerca_cdac.sch is written by gen_cdac.tcl |
| spice/ | nerca_channel.spice, the channel above the leaves |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | testbench decks, command benches and their Tcl measurements |
| tests/ | tcltest suites, the controller testbench, test inputs and planted faults |
| signoff/ | the sign-off configuration, the lock's copy and the pending list |
| doc/ | design review and design notes |
