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

All figures below come from simulations of the schematic (every leaf as transistors, junction areas and estimated wire loads included), made by `signoff run signoff/nerca.toml` on the first cut of the channel. The pixel, switches and comparator are not drawn yet, so no figure comes from an extracted layout, and the real-number model is not built yet.

| Row | Limit | Result | Where |
|---|---|---|---|
| linearity_typical | at most 1.5 LSB | 0.84 LSB | tt, 1.8 V, 27 C |
| linearity_corners | at most 2.5 LSB | 1.07 LSB (worst of six points, 0.61 to 1.07) | ff_hot at -40 C |
| monotonic_corners | no reversal | none | tt, ss_cold and ff_hot, each at -40 and 85 C |
| swing_slow | at least 0.5 V | 0.56 V | ss_cold, 1.62 V, -40 C |
| follower_energy_ratio | at most 0.25 | 0.120 (5.7 pJ dynamic, 47.4 pJ static) | tt |
| ssf_bias | 0 to 5% above the least bias | 2.1% (least 3.56 uA, used 3.64 uA) | ss_cold |
| channel_energy | at most 30 pJ | 12.9 pJ (references 0.11 pJ, reported beside it) | tt |
| pixel_offset | at most 3 mV, 1 sigma | 0.24 mV (worst of the three swings, 30 seeds each) | tt, 0.5 V swing |
| readout_noise (stretch) | at most 0.5 mV | 0.25 mV at tt, 0.30 mV at ff_hot | .noise estimate, all corners |
| model_dnl, model_inl, model_agreement | | not built yet | |
| logic_bench, logic_reset | | not built yet | |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built yet | |

The channel bench also prints memory_lsb, the difference between a dark conversion after a full-scale one and a dark conversion after a dark one, read on the top plates with the MSB on trial: -0.10 LSB at tt and within 0.13 LSB at every point. The open items, with their reasons, are in `signoff/pending`. One channel point of the ramp takes about 8 CPU-minutes alone and 11 to 14 when all seven points run at once, against 4.5 in the plan. A whole `.ci/run` on 8 cores took 21 minutes.

## Channel ports

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDPIX | supply | the pixel follower's drain, at VDD |
| VPIX | reference | pixel reset level, 1.3 V |
| VREFP, VREFN | reference | array levels, 0.5 V and 0 V |
| VCM | reference | top-plate level while sampling, 1.45 V |
| PD | analog | photodiode node, the follower's gate |
| COL | analog | column line |
| col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, dac7 to dac0, cmp_clk | in | controller outputs at logic levels |
| cmp_out | out | comparator decision, high when TOPP is above TOPN |

## Changes from the plan

The first cut keeps the plan's levels, sequence and block split. These choices differ from it, each for the reason given.

- VDDPIX and COL are ports of nerca_channel. VDDPIX lets the follower bench measure the follower's own energy, and COL takes the static follower's bench sink and probes.
- The top-plate attenuation is 0.976 at tt, not 0.87, because the kit's MIM model carries no plate parasitic and the top plate sees only a 15 fF wire estimate, the sampler and the comparator.
- The COL switches are 0.35 um long. The low-threshold NMOS has its highest threshold at minimum length, and at 0.15 um the switch had less than the 0.15 V of overdrive that the level table asks for at ss_cold.
- Each capacitor's decode is an inverter and a cross-coupled NOR3 pair, so its VREFP and VREFN switches never conduct together.
- The drivers make BOT_G and BOT_LATE_G as the AND and the OR of bot and a copy delayed by about 4 ns, so the bottom plates leave the column at least 2 ns after the sampler opens. SEL_G rises about 4 ns late, through a NAND, so the column reset is off first. Both delays are the same in both samples.
- The comparator's input pair is nfet_01v8_lvt, 6/1 um in four units for a common-centroid layout, with a 27 fF MIM capacitor on each latch node to lengthen the integration for noise, and a NOR SR latch behind inverters so that both latch nodes see the same load.

## Using it

You need the tools that this machine provides: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, the sky130A PDK under `PDK_ROOT`, Tcl 8.6, and `signoff`, the project's sign-off tool. `signoff` judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the 16-step photodiode ramp through the whole channel at the typical corner and print its codes:

    make ramp

Run the tests (unit tests, the controller's testbench, the d_cosim smoke test and the whole sign-off). This is the command that CI runs:

    make test

`make blocks` runs the block benches (array settling, switch overdrive, comparator delay, noise, offset and energy, driver timing) at every corner. They hold each block to its own budget and are not part of the sign-off.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics; nerca_cdac, nerca_comp and nerca_drivers are written by gen_cdac.tcl, gen_comp.tcl and gen_drivers.tcl with schematic_writer.tcl |
| spice/ | nerca_channel.spice, the channel above the leaves |
| rtl/ | the controller and its d_cosim wrapper |
| benches/ | testbench decks, command benches and their Tcl measurements |
| tests/ | tcltest suites, the controller testbench, test inputs and planted faults |
| signoff/ | the sign-off configuration, the lock's copy and the pending list |
| doc/ | design review and design notes |
