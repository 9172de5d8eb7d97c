# NERCA column readout channel

NERCA reads one 3T pixel of an always-on, motion-triggered vision sensor and converts its double-sampled signal to 8 bits at 143 kS/s on SKY130, from 1.62 to 1.98 V and -40 to 85 C. The column has no current sink. A reset switch grounds the column line, and the selected pixel's source follower then charges the line and one capacitor array for exactly 0.5 us, when the array's top plate is opened. The follower therefore draws no static current. The signal level is held on the P array and the reset level on the N array, and a successive-approximation search on the N array, judged by a StrongARM comparator, finds the code. A SystemVerilog controller sequences a conversion in 14 cycles of a 2 MHz clock. In motion mode the channel compares the same double sample with the code that the sensor's frame memory holds for the pixel, plus and minus a threshold, in two decisions, and converts the pixel in 16 cycles only where it changed.

```
  photodiode    nerca_pixel            nerca_colline     +-- nerca_hold P (signal, held) ---TOPP--+
  (testbench) --PD--> reset, follower, --COL-- 1 pF line +                                       +--> nerca_comp --> cmp_out
                       select          nerca_switches    +-- nerca_cdac N (reset, searched) -TOPN-+
                                       column reset,            ^ dac7..dac0, BOT_G, BOT_LATE_G
                                       top-plate samplers       |
  clock, motion, th --> nerca_seq (one a sensor) --> nerca_col (one a column) --> nerca_drivers --> every switch gate
  frame memory (outside) <-- ref_code, code, changed, up ----'
```

The pixel, the column reset and sampling switches and the comparator form the core, which is drawn (layout/) and simulated from its extracted netlists in every figure below. The column line, the two arrays and the gate drivers are schematics with estimated wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | channel supply and ground |
| VDDPIX | supply | VDD | drain of the pixel follower, apart so that its energy can be measured |
| VPIX | reference | 1.3 V | pixel reset level |
| VREFP, VREFN | reference | 0.5 V, 0 V | array levels (LSB = 1.95 mV at the column) |
| VCM | reference | 1.45 V | top-plate level while sampling |
| PD | analog | VPIX down to about VPIX - 0.6 V | photodiode node, the follower's gate |
| COL | analog | 0 to 0.9 V | column line, for probes |
| col_rst, sel, pix_rst, samp_p, samp_n, bot_p, bot_n, dac7 to dac0, cmp_clk | in | logic | controller outputs |
| cmp_out | out | logic | comparator decision, high when TOPP is above TOPN |

The controller (rtl/nerca_ctrl.sv, which joins one nerca_seq and one nerca_col) adds these pins.

| Pin | Direction | Function |
|---|---|---|
| clk | in | 2 MHz conversion clock |
| rst_n | in | asynchronous reset, low active, released in the low half of a clock cycle (10 to 200 ns after a falling edge) |
| motion | in | 1 for a motion conversion, taken at the first rising edge of a conversion (10 to 200 ns after the falling edge before it) |
| th[3:0] | in | motion threshold in LSB, taken with motion |
| ref_code[7:0] | in | the frame memory's code for this pixel, stable from the end of cycle 6 to the end of cycle 8 of a motion conversion |
| code[7:0] | out | last code, updated at the first rising edge of the next conversion |
| valid | out | one-cycle pulse with each new result |
| changed, up | out | motion result with valid: the pixel changed, and changed brighter |

## Conversion sequence

Cycle k spans (k - 1) x 500 ns to k x 500 ns of a conversion. Lines change on the rising edge unless noted.

| Cycle | Step | Lines high |
|---|---|---|
| 1 | column reset, P array on the column | col_rst, samp_p, bot_p |
| 2 | signal sample, taken as samp_p falls | sel, samp_p, bot_p |
| 3, 4 | pixel reset, from the falling edge in cycle 3 | pix_rst |
| 5 | column reset, N array on the column | col_rst, samp_n, bot_n |
| 6 | reset sample, taken as samp_n falls | sel, samp_n, bot_n |
| 7 to 14 | bits 7 to 0, trial bit set at the rising edge, comparator clocked in the second half | dac[7:0], cmp_clk |

Bit 0 is taken at the first rising edge of the next conversion, when code and valid update. The first conversion after reset is a warm-up whose valid pulse is held off. The photodiode integrates from the reset sample to the next signal sample, and the code is the reset level less the signal level, in LSB, plus a pedestal of 8 codes that keeps untrimmed comparator offset from clipping dark codes. A dark conversion reads 6 to 10 over the corners, the photodiode's own leakage adding about 2 codes at 85 C.

## Motion sequence

A motion conversion takes 16 cycles (8 us) and begins with cycles 1 to 6 of a conversion.

| Cycle | Step | Lines high |
|---|---|---|
| 1 to 6 | double sample, as in a conversion | as in a conversion |
| 7 | up trial, dac = ref_code + th + 1, comparator clocked in the second half | cmp_clk where the trial is made |
| 8 | down trial, dac = ref_code - th | cmp_clk where the trial is made |
| 9 to 16 | bits 7 to 0 where the pixel changed, nothing where it did not | dac[7:0] and cmp_clk where it changed |

up is the decision of cycle 7 and down the inverse of the decision of cycle 8. A trial whose level lies outside the codes is not made and its decision is 0, so up stays 0 where ref_code + th + 1 exceeds 255 and down stays 0 where ref_code - th is below 1. At the first rising edge of the next conversion valid pulses, changed is up or down, and code holds the new code where changed is 1. An unchanged motion conversion leaves code as it was, and a conversion-mode result leaves changed and up at 0. The frame memory must write code at every valid pulse of a conversion-mode result and at every valid pulse with changed high. motion and th are taken at the first rising edge, so the modes can alternate from one conversion to the next without a warm-up.

The photodiode integrates from one reset sample to the next signal sample, so its swing scales with the frame period. ref_code and the motion conversion must come from frames of equal period. A change is reported where the code lies th + 2 or more from ref_code, and not at th - 1 or less. A code within 1 LSB of a threshold may go either way, because the reset noise of the photodiode enters each frame difference four times (about 0.8 mV rms) beside the readout noise of two conversions. The README's guide to choosing th gives the false-change rate for each th.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDPIX | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 2 | | MHz |
| VREFP, VREFN, VCM, VPIX | | 0.5, 0, 1.45, 1.3 | | V |
| Reference source impedance | | 100 ohm and about 10 pF on chip | | |

## Electrical characteristics

Every figure comes from the clean-clone run of `.ci/run` on commit b643510 (see the last section). "Extracted core" means the pixel, switches and comparator from their extracted layouts with the line, arrays and drivers as schematics. Minimum and maximum are taken over the seven channel points (tt at 27 C, and tt, ss_cold and ff_hot each at -40 and 85 C) unless the row names its corners. The corners are tt (1.8 V), ss_cold (1.62 V, slow devices, high resistance and capacitance) and ff_hot (1.98 V, fast devices, low resistance and capacitance).

| Parameter | Min | Typ (tt, 27 C) | Max | Unit | Where the extreme lies | Source |
|---|---|---|---|---|---|---|
| Resolution | | 8 | | bit | | design |
| Conversion rate | | 143 | | kS/s | | design, 14 cycles of 2 MHz |
| Full-scale photodiode swing, fitted (swing_fit_v) | 0.556 | 0.559 | 0.565 | V | ff_hot -40 C, ss_cold 85 C | channel bench, extracted core |
| Last unsaturated step (swing_v, specification at least 0.5 V at ss_cold, -40 C) | 0.508 | 0.531 | 0.546 | V | ff_hot 85 C, ss_cold 85 C | channel bench, extracted core |
| Largest distance from the gain-and-offset fit, 16-step ramp (at most 1.5 at tt, 2.5 elsewhere) | 0.733 | 0.766 | 1.087 | LSB | ss_cold -40 C, ff_hot -40 C | channel bench, extracted core |
| Code reversals on the ramp | 0 | 0 | 0 | | every point | channel bench, extracted core |
| Dark code, dark conversion after a dark one | 8 | 8 | 10 | | tt and ff_hot at 85 C, where the photodiode's own leakage gives 3.8 and 4.4 mV of swing | channel bench, extracted core |
| DNL over a fine ramp (at most 0.75) | 0.035 | 0.039 | 0.039 | LSB | ff_hot, tt | model bench, model at tt, ss_cold and ff_hot |
| INL over a fine ramp (at most 2) | 0.593 | 0.679 | 0.873 | LSB | ff_hot, ss_cold | model bench, model at tt, ss_cold and ff_hot |
| Model against transistors, 16-step ramp (at most 1) | 1 | 1 | 1 | LSB | every point, on 2 or 3 of the 16 steps | channel bench, model and extracted core |
| Energy a conversion from VDD and VDDPIX (at most 30 at tt) | 9.91 | 11.68 | 17.69 | pJ | ss_cold -40 C, ff_hot 85 C | channel bench, extracted core |
| Reference energy a conversion, reported apart | 0.116 | 0.166 | 0.230 | pJ | ff_hot 85 C, ss_cold -40 C | channel bench, extracted core |
| Wrong motion results, th = 4, four motion conversions a corner | 0 | 0 | 0 | | tt, ss_cold and ff_hot | motion bench, extracted core |
| Energy of a motion conversion whose pixel did not change, from VDD and VDDPIX | 7.28 | 8.31 | 11.74 | pJ | ss_cold -40 C, ff_hot 85 C | motion bench, extracted core |
| Energy of a motion conversion whose pixel changed | 11.31 | 13.61 | 20.91 | pJ | ss_cold -40 C, ff_hot 85 C | motion bench, extracted core |
| Follower energy against a static follower (at most 0.25) | | 0.123 | | | 5.74 against 46.5 pJ | follower bench, extracted core |
| Least static-follower bias that settles, and the bias used | | 3.56, 3.64 | | uA | ss_cold | ssf_search bench, extracted core |
| Pixel-path offset after double sampling, 1 sigma of 30 seeds (at most 3) | 0.022 | | 0.112 | mV | 0 V and 0.5 V of swing, tt | offset bench, extracted core, referred to the photodiode |
| Same on the drawn core alone with kit MIM loads | 0.028 | | 0.167 | mV | 0 V and 0.5 V of swing, tt | core_offset bench of the core's configuration, extracted |
| Readout noise after the pixel, referred to the photodiode (stretch, at most 0.5) | 0.189 | 0.243 | 0.292 | mV rms | ss_cold, ff_hot | noise bench, .noise estimate on the extracted core |
| Memory, dark after full scale less dark after dark | -0.344 | -0.261 | -0.199 | LSB | ff_hot 85 C, ss_cold -40 C | channel bench, extracted core |

The controller's timing and test figures do not depend on the analog corners.

| Check | Figure | Source |
|---|---|---|
| Routing violations | 0 | flow bench, ORFS on sky130hd |
| Setup slack, slow corner, 5% derate | 1.773 ns (7.311 ns at the fast corner) | flow bench |
| Hold slack, fast corner, 5% derate | 0.102 ns (0.435 ns at the slow corner) | flow bench |
| Self-checking bench around the model, 43 conversions and 138 motion conversions | 0 failures | logic bench, Icarus |
| Unknown output bits after reset, three reset windows | 0 | logic bench, Icarus |
| nerca_ctrl (one sequencer and one column), energy a conversion | 56.7 pJ | flow bench, routed netlist, tt_025C_1v80 |
| nerca_seq with 256 columns' loads on its broadcast lines, energy a conversion | 368.9 pJ | flow bench |
| a column's logic with its share of the sequencer, a conversion (design target 5 pJ) | 7.75 pJ | flow bench |
| the same, a motion conversion whose pixel did not change (design target 2.5 pJ) | 5.39 pJ | flow bench |

## Plots

The transfer at the three corners, from the 16-step ramp of the channel bench on the extracted core:

![transfer](transfer.png)

DNL and INL of the real-number model over a fine ramp of at least 16 inputs a code, at each corner's own parameters:

![model linearity](model_linearity.png)

Energy a conversion by block at tt:

![energy by block](energy.png)

The drawn core (nerca_comp, nerca_switches, nerca_pixel):

![nerca_comp](nerca_comp.png) ![nerca_switches](nerca_switches.png) ![nerca_pixel](nerca_pixel.png)

The plots are generated files. `make plots` draws them with gnuplot from data that doc/plots.tcl writes out of the last `signoff run signoff/nerca.toml` and two block benches at tt, and draws the layouts with `make pictures`.

## Real-number model

model/nerca_model.sv models the analog channel for the controller's simulations in Icarus. It takes the photodiode voltage as a real input and the controller's lines, and returns cmp_out. The column follows a polynomial of the photodiode voltage while sel is high, each array shares its sampled charge over its binary groups, dummy and top-plate parasitic, and the comparator decides at each rising edge of cmp_clk against a threshold that moves with the inputs' common level. Its parameters come from a text file given by `+parameters=PATH`, one `name value` a line. Without the plusarg it uses the ideal design values. An unknown, repeated, missing or garbled parameter stops the simulation.

| Parameter | Unit | Ideal | Meaning |
|---|---|---|---|
| vrefp, vrefn, vcm | V | 0.5, 0, 1.45 | references |
| follower_center, follower_degree, follower_coefficient_0 to _N | V, -, V/V^i | 0, 1, (0, 1) | column at the sampling instant, the sum of coefficient_i (pd - center)^i |
| cap_p_0 to cap_p_7, cap_n_0 to cap_n_7 | F | 2^k x 4.2 fF | binary groups of the P and N arrays |
| cap_p_dummy, cap_n_dummy | F | 4.2 fF | dummy units |
| cap_p_parasitic, cap_n_parasitic | F | 0 | top-plate parasitic to ground |
| comparator_offset, comparator_center, comparator_slope | V, V, V/V | 0, 1.45, 0 | decision threshold on TOPP - TOPN, offset + slope (TOPP - center) |

benches/lib/characterise.tcl writes these files for any corner from the channel's own netlist: it counts each group's units in the netlist and measures the unit capacitor, sets the top-plate parasitic from the N top plate's step when bit 6 is set (keeping the netlist's difference between the two top plates), fits the follower's polynomial to the P array's held level over ten exposures, choosing the lowest degree whose largest residual is under 0.1 mV, and places the comparator's threshold from rising sweeps of single decisions near a dark and near a full-scale column, driven through the arrays.

## Application notes

Release rst_n in the low half of a clock cycle. Ignore the first code after reset. Drive the references through low impedance with on-chip decoupling, because the arrays switch them every search cycle. Change motion, th and ref_code in the low half of a clock cycle, and hold ref_code from the end of cycle 6 to the end of cycle 8 of a motion conversion.

In a sensor one nerca_seq drives every column's nerca_col. The sequencer gates the clock for all columns and sends each search bit its own clock, so a column's logic takes 7.75 pJ a conversion and 5.39 pJ a motion conversion whose pixel did not change (gate level, with a 256th of the sequencer). Both figures are above their design targets of 5 and 2.5 pJ. A static motion conversion takes 8.3 pJ of analog energy at tt against 11.7 pJ for a conversion, so a scene that does not move costs about 30% less in the channel and its logic together.

Choose th from the noise of a frame difference, about 0.4 LSB rms at tt (README, "Choosing th"). A th of 2 or more keeps false changes rare, and every step of th costs 1 LSB of sensitivity.

## How the figures were made

The figures come from one clean-clone run of `.ci/run` on commit b643510, which ran `signoff run signoff/nerca_core.toml` (SIGNOFF OPEN, with only the three rows of the arrays and drivers, which are not drawn yet, open) and `signoff run signoff/nerca.toml` (SIGNOFF PASS), with 37.1 CPU-minutes and 10.6 minutes of wall time on 8 cores. The four planted faults of the channel were caught: the column reset wired to the pixel reset line by follower_energy_ratio (2.35), the N array's MSB drawn with 127 units by model_dnl (1 LSB, the code next to mid-scale never reached), a search that keeps a rejected bit by logic_bench (172 failures) and an up trial at ref_code + th by logic_bench (84 failures). The core's missing via was caught by LVS. The plots were drawn by `tclsh doc/plots.tcl --runs` on that run's sign-off folder, with the comparator and drivers energy from `signoff sim benches/blocks.toml comp_energy --corner tt` and `drivers_energy` (schematic). In the energy plot the rest of the channel is the channel bench's total less those three blocks, so it mixes a dark conversion's follower energy with the ramp's average and is only a remainder.
