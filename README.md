# NERCA

NERCA is a column readout channel for an always-on, motion-triggered vision sensor on SKY130. It reads one 3T pixel through a dynamic source follower and converts the double-sampled pixel signal to 8 bits in 14 cycles of a 2 MHz clock (143 kS/s), from 1.62 to 1.98 V and -40 to 85 C. In motion mode it compares the same double sample with the code that the sensor's frame memory holds for the pixel, and converts the pixel only where it changed by more than a threshold.

The column has no current sink. A reset switch grounds the column line, the selected pixel's follower then charges the line and one capacitor array for 0.5 us, and the array's top plate is opened at that instant. The follower draws no static current, which is the point of the design. The signal level is held on the P array and the reset level on the N array, and a successive-approximation search on the N array, judged by a StrongARM comparator, finds the code.

```
  photodiode    nerca_pixel            nerca_colline     +-- nerca_hold P (signal, held) ---TOPP--+
  (testbench) --PD--> reset, follower, --COL-- 1 pF line +                                        +--> nerca_comp --> cmp_out
                      select           nerca_switches    +-- nerca_cdac N (reset, searched) -TOPN-+
                                       column reset,            ^ dac7..dac0, BOT_G, BOT_LATE_G
                                       top-plate samplers       |
  clock, motion, th --> nerca_seq (one a sensor) --> nerca_col (one a column) --> nerca_drivers --> every switch gate
  frame memory (outside) <-- ref_code, code, changed, up ----'
```

Every product cell of the channel is drawn in Magic: the pixel, the column reset and sampling switches, the comparator, the two arrays and the drivers. Every row of the channel simulates them from their extracted netlists (capacitance only), and signoff/nerca_core.toml judges each drawn cell alone: DRC, LVS, the pixel-path offset of the core, the arrays' DNL and match, and the drivers' bottom-plate gap. Only nerca_colline, the bench's stand-in for the sensor's column wire, stays a schematic.

The controller is two modules. nerca_seq is shared by every column of a sensor. It counts the cycles, takes the mode and the threshold, drives the switch lines and the comparator clock, and broadcasts the step of the search. nerca_col is repeated in each column. It holds the DAC code and the result, makes the two motion trials and gates its comparator's clock where the pixel did not change. nerca_ctrl joins one of each, and it is what the benches, d_cosim and the flow run.

## Results

The channel's rows come from `signoff run signoff/nerca.toml` on commit 3340218, run in the working tree on an 8-core machine. It ended SIGNOFF OPEN, and only row_setup_slack and row_hold_slack failed, which no bench prints yet and which stand in `signoff/pending`. The drawn cells' rows (core_offset, array_dnl, array_match and drivers_gap) come from the clean-clone run of `.ci/run` on commit 4588faf, where `signoff run signoff/nerca_core.toml` ended SIGNOFF PASS; the lock has since gained column_match, which is pending too. Every other figure of the channel's rows was the same in both runs. "Extracted channel" means every product cell (pixel, switches, comparator, both arrays and the drivers) from its extracted layout (capacitance only), with only the column line as a schematic load. "Drawn cell alone" means the core's configuration, which judges each drawn cell apart. "Model" means the real-number model with the parameters that the same point's block runs gave it. The datasheet, doc/datasheet.md, gives the electrical characteristics at every corner with their plots.

| Row | Limit | Worst | Point of the worst | Margin | Source |
|---|---|---|---|---|---|
| linearity_typical | at most 1.5 LSB | 0.63 LSB on the channel bench's ramp, whose light is off through both samples and the pixel reset and whose last step below full scale is 0.53 V (code 242), so steady light and codes 243 to 254 are not covered | tt, 1.8 V, 27 C | 0.87 LSB, under the ramp's conditions only | extracted channel |
| linearity_corners | at most 2.5 LSB | 0.89 LSB (six points, 0.67 to 0.89) on the same ramp, not covering steady light or the codes above its last step | tt at -40 C | 1.61 LSB, under the ramp's conditions only | extracted channel |
| monotonic_corners | no reversal | none | all six points | | extracted channel |
| swing_slow | at least 0.5 V | 0.524 V (fitted full scale at 0.561 V) | ss_cold, 1.62 V, -40 C | 24 mV | extracted channel |
| follower_energy_ratio | at most 0.25 | 0.124 (7.04 pJ dynamic, 56.8 pJ static) | tt | 0.126 | extracted channel |
| ssf_bias | 0 to 5% above the least bias | 2.1% (least 4.30 uA, used 4.39 uA) | ss_cold | 2.9% | extracted channel |
| channel_energy | at most 30 pJ | 13.0 pJ (references 0.37 pJ, reported beside it) | tt | 17.0 pJ | extracted channel |
| pixel_offset | at most 3 mV, 1 sigma | 0.13 mV (0.02, 0.04 and 0.13 mV at 0, 0.25 and 0.5 V, 30 seeds each) | tt, 0.5 V swing | 2.87 mV | extracted channel |
| core_offset | at most 3 mV, 1 sigma | 0.17 mV (0.03 and 0.17 mV at 0 and 0.5 V, 30 seeds each) | tt, 0.5 V swing | 2.83 mV | drawn core alone, kit MIM loads |
| array_dnl | at most 0.25 LSB in every sample | 0.097 LSB (30 samples, 0.013 to 0.097) | tt | 0.15 LSB | drawn N array alone |
| array_match | at most 0.5 LSB | 0.000 LSB at each corner | tt, ss_cold, ff_hot | 0.5 LSB | drawn P and N arrays alone |
| drivers_gap | at least 0.5 ns | 1.24 ns (1.63 at tt, 2.35 at ss_cold) between the bottom plates and their reference switches, with unskewed lines (the row's other gaps and its skewed lines are pending) | ff_hot | 0.74 ns | drawn drivers alone, loaded by the drawn cells |
| motion_typical | no wrong result | 0 wrong of 4 motion conversions | tt | | extracted channel |
| motion_corners | no wrong result | 0 wrong of 4 at each corner | tt, ss_cold, ff_hot | | extracted channel |
| model_dnl | at most 0.75 LSB | 0.064 LSB (0.059 tt, 0.061 ss_cold) | ff_hot | 0.69 LSB | model on measured weights, its follower characterised with the light off through the sampling window |
| model_inl | at most 2 LSB | 0.93 LSB (0.72 tt, 0.66 ff_hot) | ss_cold | 1.07 LSB | model on measured weights, its follower characterised with the light off through the sampling window |
| model_agreement | at most 1 LSB | 1 LSB at five of the six points on 1 or 2 of the 16 steps, 0 at ss_cold at -40 C and at tt, 27 C | tt at -40 and 85 C, ss_cold at 85 C, ff_hot at both | 0 | model against extracted channel |
| readout_noise (stretch) | at most 0.5 mV | 0.29 mV (0.24 at tt, 0.19 at ss_cold) | ff_hot | 0.21 mV | .noise estimate on the extracted channel |
| logic_bench | no failure | 0 failures in 43 conversions and 138 motion conversions | | | RTL and model in Icarus |
| logic_reset | no unknown output | 0 unknown bits in three reset windows | | | RTL in Icarus |
| flow_violations | none | 0 | | | routed controller, sky130hd |
| flow_setup_slack | at least 0 | 1.773 ns (7.311 ns at the fast corner) | slow corner, 5% derate | 1.773 ns | routed controller |
| flow_hold_slack | at least 0 | 0.102 ns (0.435 ns at the slow corner) | fast corner, 5% derate | 0.102 ns | routed controller |

The array DNL over mismatch uses the kit's combined model set, whose MIM capacitor has a local mismatch of 0.47% um over the square root of its area (about 0.32% for a unit). The kit's older ngspice library carries a coefficient six times larger, under which an array's DNL is several times larger.

The motion bench converts a mid-scale exposure, then makes four motion conversions with th = 4 at about 1 and 8 LSB above and below it, each followed by a full conversion of the same exposure. Its energies come from VDD and VDDPIX over each 8 us motion conversion, the larger of the two of each kind.

| Motion bench, extracted channel | tt | ss_cold, -40 C | ff_hot, 85 C |
|---|---|---|---|
| wrong results | 0 | 0 | 0 |
| differences from ref_code judged (full conversion less ref_code) | +1, -2, +8, -14 | +1, -2, +7, -13 | +2, -2, +9, -17 |
| static_energy_pj, a pixel that did not change (design target 8.5 at tt) | 9.75 | 8.31 | 13.65 |
| changed_energy_pj, a pixel that changed | 15.26 | 12.58 | 23.10 |
| cpu_s | 287.4 | 299.3 | 285.5 |

The flow bench reports the controller's energy from report_power on the routed netlist at tt_025C_1v80, with the activity of one conversion and of one static motion conversion from a gate-level simulation. The specification reports the controller apart from the channel's energy. A column's figures count nerca_col's own cells, its port buffers and a 256th of the sequencer's side, whose broadcast lines are each loaded with 255 more columns' 9 fF of pin and wire.

| Controller energy, flow bench | Figure | Design target |
|---|---|---|
| nerca_ctrl, one sequencer and one column, a conversion | 56.7 pJ | |
| nerca_seq with 256 columns' loads, a conversion | 368.9 pJ | |
| a column's logic, a conversion (column_energy_pj) | 7.75 pJ | 5 pJ, missed |
| a column's logic, a static motion conversion (column_motion_energy_pj) | 5.39 pJ | 2.5 pJ, missed |

A column's logic in a sensor of 256 columns thus takes 7.75 pJ a conversion beside the analog channel's 13.0 pJ, where the single controller took 46.0 pJ before it was split. Both column targets and the static motion conversion's analog target are missed and stand in `signoff/pending`, the column's with the two designs tried.

The core's own configuration passes DRC in both decks and LVS on all six drawn cells, and its planted layout fault (a missing via at a sampler's source) is caught by LVS. The channel's planted faults are caught: the column reset wired to the pixel reset line by follower_energy_ratio (1.93), one unit of the N array's MSB cut from its bottom-plate track in the layout script by model_dnl (0.95 to 1 LSB at the three corners, through the weights that the characterisation measures), a search that keeps a rejected bit by logic_bench (172 failures) and an up trial at ref_code + th by logic_bench (84 failures).

The channel bench prints the energy a conversion and the model's agreement at every point. The design target is 30 pJ at every point.

| Point | tt | tt, -40 C | tt, 85 C | ss_cold, -40 C | ss_cold, 85 C | ff_hot, -40 C | ff_hot, 85 C |
|---|---|---|---|---|---|---|---|
| energy_pj | 13.0 | 12.1 | 14.4 | 11.0 | 12.2 | 13.7 | 19.5 |
| fit_error_lsb (light stopped through both samples and the pixel reset, codes up to the last step below full scale) | 0.63 | 0.89 | 0.75 | 0.67 | 0.76 | 0.87 | 0.82 |
| model_error_lsb | 0 | 1 | 1 | 0 | 1 | 1 | 1 |
| model_steps_differing | 0 | 2 | 2 | 0 | 1 | 1 | 2 |
| model_mean_difference_lsb | 0.00 | -0.13 | 0.00 | 0.00 | -0.06 | 0.06 | 0.13 |
| memory_lsb | -0.24 | -0.23 | -0.24 | -0.18 | -0.19 | -0.28 | -0.30 |
| cpu_s of the ramp | 519 | 565 | 524 | 548 | 512 | 557 | 542 |
| block_cpu_s, the block runs that feed the model | 247 | 242 | 246 | 257 | 227 | 259 | 237 |

memory_lsb is the difference between a dark conversion after a full-scale one and a dark conversion after a dark one, read on the top plates with the MSB on trial, less the gain times the difference of their photodiode swings. It therefore leaves out the photodiode's own lag. The dark conversion after full scale read a photodiode swing of -2.1 mV and gave code 7, where the dark one after a dark conversion read 0.2 mV and gave code 8 (conversions 1 and 2 of the channel bench at tt in the same run, extracted channel). model_steps_differing counts the ramp's 16 steps at which the model's code differs from the transistors', and model_mean_difference_lsb is the mean of model less transistors over them. The open items, with their reasons, are in `signoff/pending`. In that run the spec check took 1526 s, and the motion bench took 287 to 299 CPU-seconds a corner. On the faster machine of the clean-clone run of 4588faf, whose whole `.ci/run` took 45.1 CPU-minutes and 11.6 minutes on 8 cores, the ramp, then at a truncation tolerance of 1, took 129 to 143 CPU-seconds a point and the block runs 33 to 40. No parasitic capacitor was dropped from the extraction. The ramp, the motion bench and both offset benches run at a solver tolerance of 1e-4, which the comparator's decisions and the top plates' sub-millivolt differences need, and the ramp and the motion bench at ngspice's default truncation tolerance of 7, which the controller's XSPICE devices would otherwise cut to 1 (doc/design_notes.md).

The block benches were also run at seven crossed corners (`make crossed`: slow transistors with fast passives and at high supply, fast and hot at low supply with either passives, both skewed corners cold at low supply, slow and hot at low supply), on the schematic. Every block row held at each of them. The least margins were the select gap (1.85 ns against 1 ns) and the bottom-plate gaps (1.21 ns against 0.5 ns) at ss, 1.98 V, -40 C, the COL switch overdrive (215 mV against 150 mV) at fs, 1.62 V, -40 C, and the comparator delay (32 ns against 50 ns) at ss, 1.62 V, 85 C. The follower energy ratio stayed between 0.095 and 0.151. These runs were made on commit 4c1e277, on schematics that still carried the arrays' and drivers' wire estimates, and were not repeated on the drawn cells.

## Motion mode

A motion conversion takes 16 cycles (8 us). Its first six cycles are the double sample of a conversion. The N array then makes two trials against the stored code ref_code with the threshold th, and the search of cycles 9 to 16 runs only in a column whose pixel changed.

| Cycle | Step | N array (dac) | Taken at the next rising edge |
|---|---|---|---|
| 1 to 6 | double sample, as in a conversion | last value held | |
| 7 | up trial | ref_code + th + 1 | up = cmp_out, so the code is at least ref_code + th + 1 |
| 8 | down trial | ref_code - th | down = not cmp_out, so the code is at most ref_code - th - 1 |
| 9 to 16, changed | bits 7 to 0 | search | as in a conversion |
| 9 to 16, unchanged | none, comparator clock gated off | held | |

A trial whose level lies outside the codes is not made. Its comparator pulse is gated off and its decision is 0, so up stays 0 where ref_code + th + 1 exceeds 255 and down stays 0 where ref_code - th is below 1. At the first rising edge of the next conversion valid pulses, changed is up or down, up gives the sign (brighter), and code holds the new code where changed is 1. An unchanged motion conversion leaves code as it was. After a conversion-mode result, changed and up are 0.

motion and th are taken at the first rising edge of a conversion, so the two modes can alternate from one conversion to the next without a warm-up, and a change in the middle of a conversion acts from the next one. ref_code must be stable from the falling clock edge in cycle 6 to the end of cycle 8, because the up trial's code is taken at the end of cycle 6, and it may change only in the low half of a clock cycle (10 to 200 ns after a falling edge, as the flow's constraints assume). The frame memory must write code back at every valid pulse of a conversion-mode result and at every valid pulse with changed high.

The photodiode integrates from one reset sample to the next signal sample, so its swing scales with the frame period. ref_code and the motion conversion must come from frames of equal period, or the difference includes the change of exposure time. The benches define each exposure as the integrated swing and size its photocurrent from its own window (4.5 us after a conversion, 5.5 us after a motion conversion).

The stored code and both trials pass through the same double-sampled transfer of the same channel, so the follower's threshold and every offset of the column cancel in the difference. What remains is the pixel's change, the temporal noise of the two frames and quantisation. The motion bench requires a change to be reported when the full conversion's code lies th + 2 or more from ref_code, and no change at th - 1 or less. A decision within 1 LSB of a threshold may go either way.

### Choosing th

The photodiode's reset noise enters each conversion twice, because the signal and the reset samples follow different resets. A conversion and the one a frame later share one reset with opposite signs, so their difference carries the reset noise of three resets as n1 - 2 n2 + n3, sqrt(6) x 0.41 = 1.0 mV rms of kT/C on 25 fF at 27 C. Beside it sits the readout noise of two conversions (the noise bench's estimate, 0.24 mV a conversion at tt and 0.29 mV at ff_hot, gives 0.34 and 0.41 mV). That is about 1.06 mV rms at tt and 1.17 mV at ff_hot, 85 C, or 0.48 and 0.52 LSB at 2.2 mV of photodiode swing a code. The table gives the chance that an unchanged pixel reports a change, from two quantised conversions with that noise.

| th | False change a pixel a frame, tt | Same, ff_hot, 85 C | Least change always reported |
|---|---|---|---|
| 0 | 0.38 | 0.40 | 2 LSB |
| 1 | 6.4e-3 | 1.1e-2 | 3 LSB |
| 2 | 3e-6 | 1.3e-5 | 4 LSB |
| 3 | 3e-11 | 6e-10 | 5 LSB |

In a 256 x 256 sensor at 30 frames a second, a th of 2 gives about 6 false changes a second at tt and 27 at ff_hot, 85 C, and a th of 3 none that matter. Every step of th costs 1 LSB of sensitivity. The noise figures are .noise estimates (noise bench, extracted channel) and the kT/C figure is computed, so leave one step of margin where the pixel's own capacitance or the temperature differs. With this noise a pixel 1 LSB beyond a threshold is judged wrong about 2% of the time in silicon, so the motion bench's band of 1 LSB holds for its noiseless transient, and about 1.5 LSB holds for a real sensor.

## The real-number model

model/nerca_model.sv models the analog channel for the controller's simulations: the follower as a polynomial of the photodiode voltage at the sampling instant, charge sharing on each array's binary groups, dummy and top-plate parasitic, and the comparator with a threshold that moves with its inputs' common level. benches/lib/characterise.tcl writes its parameters for any point from the channel's own netlist, with the drawn cells extracted, through one conversion without the search, signal samples at ten exposures, a run that steps the references and each N group to measure the arrays' weights, dummy and top-plate parasitic, and comparator trials driven through the arrays. The channel bench runs it at its own point and converts the ramp's photodiode levels through the model, and the model bench (benches/model.tcl) runs it at each corner and converts a ramp of about 21 inputs a code to measure DNL and INL. The parameters are listed in the datasheet.

## Drawn cells

| Cell | Size | Drawn as |
|---|---|---|
| nerca_pixel | 1.36 x 7.71 um | devices stacked on the axis, VPIX, VDDPIX and COL on metal2 over the full height, SEL_G and RST_GB across on metal1, so the pixel's three transistors abut into columns of 1.36 um pitch (the photodiode is a bench model and is not drawn) |
| nerca_switches | 2.66 x 4.29 um | the two samplers mirror images about the axis, with equal metal2 runs to TOPP and TOPN and one VCM bar between them |
| nerca_comp | 14.9 x 16.8 um | input pair ABBA between dummies, latch halves and their MIM capacitors mirrored, LP and LN twisted at the centre |
| nerca_cdac | 66.4 x 119.1 um | 8 x 32 units in common centroid inside a ring of 84 dummy units on VSS, the top plate strapped on metal4 over each column of capacitors, each group's bottom-plate tracks on metal3 in channels between VSS guard tracks and under a metal4 VSS shield, the switches and decode along the bottom edge in one slice a group |
| nerca_hold | 66.4 x 118.5 um | the grid, top-plate wiring and switch row of nerca_cdac, with one inverter for REF_G in place of the decode |
| nerca_drivers | 53.9 x 11.6 um | two rows of devices, NMOS under PMOS, with the long-channel delay stages of the select and the bottom plates at the left end, inputs along the bottom edge and outputs along the top on metal2 |

Stacked in one column, the channel's cells need a column pitch of 66.4 um, the arrays' width, and about 270 um of height. They cover about 16,700 um2 (the arrays 7,910 and 7,870 um2, the drivers 625, the comparator 250, the switches 11). At the pixel's pitch of 1.36 um a sensor would share each channel among about 49 pixel columns, or place channels at both ends of the pixel array.

nerca_cdac and nerca_hold source layout/nerca_array.tcl, which draws their shared unit grid, common-centroid map, top-plate straps, tracks and switch row, so that the two arrays are one drawing with different decodes. The arrays, the comparator and the drivers source layout/draw.tcl, which holds small painting helpers (rectangles, vias, and a device placed by the kit's generator at a coordinate). The pixel and the switches keep their own copies of the few they use.

The pictures are made by `make pictures` from the built layouts and are generated files.

![nerca_comp](doc/nerca_comp.png) ![nerca_switches](doc/nerca_switches.png) ![nerca_pixel](doc/nerca_pixel.png)

![nerca_drivers](doc/nerca_drivers.png)

In both extracted arrays each group's bottom-plate net couples 0.385 fF a unit to TOP, every group within 0.008 fF of its share, and TOP has 40.3 fF to VSS. From these capacitances the DNL at the major codes of the N array is 0.004 LSB or less before mismatch. The arrays bench of the core's configuration reads a DNL of 0.097 LSB at most over its 30 mismatch samples at tt (array_dnl, at most 0.25 LSB, the kit's combined model set), and no difference between the two arrays' attenuations at any corner (array_match). The extracted wiring is 1.03 pF in nerca_cdac and 0.91 pF in nerca_hold, most of it the bottom-plate tracks with their guards, and 0.11 pF in the drivers.

![nerca_cdac](doc/nerca_cdac.png) ![nerca_hold](doc/nerca_hold.png)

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

The controller adds these ports.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 2 MHz clock |
| rst_n | in | asynchronous reset, low active, released in the low half of a clock cycle |
| cmp_out | in | the channel's decision |
| motion | in | 1 for a motion conversion, taken at the first rising edge of a conversion |
| th[3:0] | in | motion threshold in LSB, taken with motion |
| ref_code[7:0] | in | the frame memory's code for this pixel, stable from the falling edge in cycle 6 to the end of cycle 8 |
| col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, dac[7:0], cmp_clk | out | the channel's control lines, cmp_clk gated where the pixel did not change |
| code[7:0], valid | out | last code and its one-cycle pulse, at the first rising edge of the next conversion |
| changed, up | out | motion result, with valid |

## Changes from the plan

The channel keeps the plan's levels and conversion sequence. These choices differ from it, each for the reason given.

- VDDPIX and COL are ports of nerca_channel. VDDPIX lets the follower bench measure the follower's own energy, and COL takes the static follower's bench sink and probes.
- The signal is held on nerca_hold, an array with the units and bottom-plate switch sizes of nerca_cdac but no search decode. Its reference switches take one gate made from BOT_LATE_G. This and the shorter drivers cut the channel from 447 to 249 MOSFETs and a channel point at tt from 263 to 130 CPU-seconds (schematic, trapezoidal rule).
- The top-plate attenuation is about 0.95 at tt, not 0.87, because the kit's MIM model carries no plate parasitic. Each top plate sees its strap and the channels' shields, the sampler and the comparator, which the characterisation measures as 59.8 fF on TOPP and 59.1 fF on TOPN against about 1.12 pF of array (channel bench at tt on the extracted channel, clean-clone run of 4588faf). The 0.7 fF between them is mostly the comparator's input wiring.
- The COL switches of both arrays are 0.35 um long. The low-threshold NMOS has its highest threshold at minimum length, and at 0.15 um the switch had less than the 0.15 V of overdrive that the level table asks for at ss_cold.
- Each capacitor's decode in nerca_cdac is an inverter and a cross-coupled NOR3 pair, so its VREFP and VREFN switches never conduct together. The code lines reach the decode without buffers, since each drives a few fF.
- Every PMOS of the arrays and drivers is 0.2 um long or longer. At 0.15 um the kit's PMOS leaks about 50 nA/um at ff_hot and 85 C, which put the channel at 45 pJ a conversion there.
- One inverter drives each sampler. BOT_G and BOT_LATE_G are the AND and the OR of bot and a copy delayed by three long-channel stages, so the bottom plates leave the column about 3 ns after the sampler opens. SEL_G is delayed on both edges by one inverter with long channels, so it rises at least 1 ns after the column reset lets go and falls at least 1 ns after the sampler opens. A select that fell with the sampler moved the column by 1.5 mV at the sampling instant and gave 1 mV of offset.
- The comparator's input pair is nfet_01v8_lvt, 6/1 um in four units for a common-centroid layout, with a 27 fF MIM capacitor on each latch node to lengthen the integration for noise, and a NOR SR latch behind inverters so that both latch nodes see the same load.
- The channel and offset benches integrate by Gear, because the trapezoidal rule rings on the floating top plates of the extracted cells.
- The channel bench, the offset benches and the model's block runs use a solver tolerance of 1e-4. At the default 1e-3 the comparator's decisions within 2.5 mV of its threshold came out either way at ff_hot, -40 C, and the top plates read up to 1.5 mV off.
- The frame memory's input is named ref_code, because `ref` is a keyword of SystemVerilog.
- nerca_seq takes th with motion at the first edge of a conversion and broadcasts it, so a column keeps no copy of it. It also broadcasts load (cycle 6), up_trial (cycle 7) and down_trial (cycle 8).
- nerca_seq gates the clock once for every column. It sends one clock a search bit, which pulses only at the load edge and at the edges where that bit or the one above it is resolved, and one clock each for the motion trial register, the search flag and the result. A column has no clock pin of its own. Its search bits are clocked 23 times in a conversion in all, against 72 for an 8-bit register clocked at every step, and a bit's own value tells whether an edge sets it or resolves it. 11 gates in the sequencer serve every column, where a gate in each column would cost every column about 0.6 pJ a conversion.
- nerca_col gates its comparator's clock and its code register's clock itself, because both depend on whether its own pixel changed.
- dac comes from the search register, or in motion mode from a trial register until a change is found, through one select. Where the select moves (the load edge, and the end of the down trial in a changed column), a bit that is equal on both sides may glitch for a gate delay. Both edges fall while BOT_LATE_G still holds the decode off or before the comparator is clocked, so the array does not act on it.
- valid comes from nerca_seq, because every column finishes at the same edge.
- A trial outside the codes leaves the DAC code where it was, because the comparator's pulse in that cycle is gated off and moving the array would only cost energy.
- Each array places its 256 units as 8 columns of 32, not 16 by 16, to keep the cell narrow, with the top plate strapped on metal4 over each column of capacitors and the bottom-plate tracks on metal3 in the channels between columns. The plan's rows become columns, and no track runs under a strap.
- Each track channel has a VSS guard track at both sides and a metal4 VSS shield over it. Without them the tracks beside the plates coupled to the neighbouring capacitors, and the small groups, whose tracks are long for their few units, came out up to 8% heavier a unit than group 7. The guards and shields add about 5 fF to each top plate's capacitance to VSS, equally in both arrays.
- The MIM generator draws a bottom-plate contact on every unit whatever its bconnect parameter, so every other column is turned round and the contact ends face each other across the track channels.
- The model's group weights, dummy and top-plate parasitic are measured at each point by stepping VREFN and VREFP and each N group alone on the extracted arrays, not counted from the netlist. Each array's VREFN step is taken with the other top plate held at VCM, because the two top plates couple through the comparator's input pair. Only the held array's units are counted, for the scale of its groups that never move apart.
- The model's follower transfer is read back from the P array's top plate, not from the column. The comparator's input devices and the samplers' junctions load the top plates as devices, and with the netlist's capacitors alone the model's codes ran up to 2 LSB off near full scale.

## Using it

You need the tools that this machine provides: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Tcl 8.6, and `signoff`, the project's sign-off tool. `make pictures` also needs xvfb-run and pnmtopng (Debian's xvfb and netpbm), and `make plots` needs gnuplot (Debian's gnuplot-nox). `signoff` judges every figure against the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the 16-step photodiode ramp through the whole channel at the typical corner and print its swings and codes:

    make ramp

It builds the netlists, the controller and the layouts, simulates for about 13 CPU-minutes on the machine of the run above (the ramp, then the block runs and the model at the same point), and exits 0 when the channel has converted every step, even while rows of other benches are still open.

Run the motion bench's sequence at the typical corner and print each exposure's code, decision and verdict:

    make motion

It simulates a warm-up, a mid-scale conversion and four motion conversions with th = 4, each followed by a full conversion of the same exposure, in about 5 CPU-minutes on the same machine. Each motion line gives the stored code, changed, up, the code and the full conversion's code, and says whether the result was right.

Run the tests (unit tests, the controller's testbench, the d_cosim smoke test and the sign-off of both configurations, the core first). This is the command that CI runs:

    make test

CI does not run `make ramp` or `make motion`, because the sign-off has just simulated the same points at tt, 27 C. The unit tests (tests/typical.test) check how the two commands judge a bench's log.

`make blocks` runs the block benches (array settling, switch overdrive, comparator delay, noise, offset and energy, driver timing) at every corner. They hold each block to its own budget and are not part of the sign-off. `make crossed` runs the shortest bench of each block at the crossed corners of benches/crossed.toml. `make layout` draws every drawn cell into build/layout, and `signoff extract signoff/nerca_core.toml` checks a changed layout against its schematic in seconds. After `make test`, `make plots` draws the datasheet's plots from that sign-off.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a sheet |
| spice/ | nerca_channel.spice, the channel above the leaves |
| layout/ | one Magic script a drawn cell, their shared drawing helpers, and the picture script |
| rtl/ | the controller (sequencer, column register, clock gate and the module that joins them) and its d_cosim wrapper |
| model/ | the real-number model of the analog channel |
| flow/ | the controller's ORFS configuration, constraints, flow script and gate-level testbench |
| benches/ | testbench decks, command benches and their Tcl measurements, the bench frame memory, block and crossed-corner configurations |
| tests/ | tcltest suites, the controller testbench, test inputs and planted faults |
| signoff/ | the two sign-off configurations, the lock's copies and the pending list |
| doc/ | datasheet, design review, design notes, plots and layout pictures, and the plot script |
