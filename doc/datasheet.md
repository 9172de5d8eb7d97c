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

Every product cell is drawn (layout/): the pixel, the column reset and sampling switches, the comparator, the two arrays and the gate drivers. Every figure below simulates them from their extracted netlists. Only the column line, which belongs to the sensor's pixel array, is a schematic load of about 1 pF.

| Cell | Size | Area |
|---|---|---|
| nerca_pixel | 1.36 x 7.71 um | 10.5 um2 |
| nerca_switches | 2.66 x 4.29 um | 11.4 um2 |
| nerca_comp | 14.9 x 16.8 um | 250 um2 |
| nerca_cdac | 66.4 x 119.1 um | 7,910 um2 |
| nerca_hold | 66.4 x 118.5 um | 7,866 um2 |
| nerca_drivers | 53.9 x 11.6 um | 625 um2 |

Stacked in one column the channel's cells need a pitch of 66.4 um and about 270 um of height.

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
| ref_code[7:0] | in | the frame memory's code for this pixel, stable from the falling edge in cycle 6 to the end of cycle 8 of a motion conversion |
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

The photodiode integrates from one reset sample to the next signal sample, so its swing scales with the frame period. ref_code and the motion conversion must come from frames of equal period. A change is reported where the code lies th + 2 or more from ref_code, and not at th - 1 or less. A code within 1 LSB of a threshold may go either way, because the reset noise of three resets enters each frame difference (about 1.0 mV rms) beside the readout noise of two conversions. The README's guide to choosing th gives the false-change rate for each th.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD, VDDPIX | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 2 | | MHz |
| VREFP, VREFN, VCM, VPIX | | 0.5, 0, 1.45, 1.3 | | V |
| Reference source impedance | | 100 ohm and about 10 pF on chip | | |

## Electrical characteristics

Every figure of the channel and motion benches comes from `signoff run signoff/nerca.toml` on commit 3340218, and the other figures from the clean-clone run of `.ci/run` on commit 4588faf, whose figures of the other channel benches were the same (see the last section). "Extracted channel" means every product cell (pixel, switches, comparator, both arrays and the drivers) from its extracted layout (capacitance only), with only the column line as a schematic load. Minimum and maximum are taken over the seven channel points (tt at 27 C, and tt, ss_cold and ff_hot each at -40 and 85 C) unless the row names its corners. The corners are tt (1.8 V), ss_cold (1.62 V, slow devices, high resistance and capacitance) and ff_hot (1.98 V, fast devices, low resistance and capacitance).

| Parameter | Min | Typ (tt, 27 C) | Max | Unit | Where the extreme lies | Source |
|---|---|---|---|---|---|---|
| Resolution | | 8 | | bit | | design |
| Conversion rate | | 143 | | kS/s | | design, 14 cycles of 2 MHz |
| Full-scale photodiode swing, fitted (swing_fit_v) | 0.555 | 0.560 | 0.566 | V | ff_hot -40 C, ss_cold 85 C | channel bench, extracted channel |
| Last unsaturated step (swing_v, specification at least 0.5 V at ss_cold, -40 C) | 0.507 | 0.531 | 0.546 | V | ff_hot 85 C, ss_cold 85 C | channel bench, extracted channel |
| Largest distance from the gain-and-offset fit, 16-step ramp (at most 1.5 at tt, 2.5 elsewhere). The ramp's light is off through both samples and the pixel reset, and its last step below full scale lies near 0.53 V (code 242 at tt), so steady light and the codes above 242 are not covered | 0.629 | 0.629 | 0.888 | LSB | tt 27 C, tt -40 C | channel bench, extracted channel |
| Code reversals on the ramp | 0 | 0 | 0 | | every point | channel bench, extracted channel |
| Dark code, dark conversion after a dark one | 8 | 8 | 10 | | tt and ff_hot at 85 C, where the photodiode's own leakage gives 3.7 and 4.3 mV of swing | channel bench, extracted channel |
| DNL over a fine ramp (at most 0.75), with the follower's transfer characterised with the light off through the sampling window | 0.059 | 0.059 | 0.064 | LSB | tt, ff_hot | model bench, model on measured weights at tt, ss_cold and ff_hot |
| INL over a fine ramp (at most 2), with the follower characterised the same way | 0.659 | 0.718 | 0.929 | LSB | ff_hot, ss_cold | model bench, model on measured weights at tt, ss_cold and ff_hot |
| Model against transistors, 16-step ramp (at most 1) | 0 | 0 | 1 | LSB | 1 at tt and ff_hot at both temperatures and at ss_cold 85 C, on 1 or 2 of the 16 steps | channel bench, model and extracted channel |
| Energy a conversion from VDD and VDDPIX (at most 30 at tt) | 10.96 | 13.03 | 19.54 | pJ | ss_cold -40 C, ff_hot 85 C | channel bench, extracted channel |
| Reference energy a conversion, reported apart | 0.306 | 0.373 | 0.454 | pJ | ff_hot 85 C, ss_cold -40 C | channel bench, extracted channel |
| Wrong motion results, th = 4, four motion conversions a corner | 0 | 0 | 0 | | tt, ss_cold and ff_hot | motion bench, extracted channel |
| Energy of a motion conversion whose pixel did not change, from VDD and VDDPIX (design target 8.5 at tt) | 8.31 | 9.75 | 13.65 | pJ | ss_cold -40 C, ff_hot 85 C | motion bench, extracted channel |
| Energy of a motion conversion whose pixel changed | 12.58 | 15.26 | 23.10 | pJ | ss_cold -40 C, ff_hot 85 C | motion bench, extracted channel |
| Follower energy against a static follower (at most 0.25) | | 0.124 | | | 7.04 against 56.8 pJ | follower bench, extracted channel |
| Least static-follower bias that settles, and the bias used | | 4.30, 4.39 | | uA | ss_cold | ssf_search bench, extracted channel |
| Pixel-path offset after double sampling, 1 sigma of 30 seeds (at most 3) | 0.023 | | 0.131 | mV | 0 V and 0.5 V of swing, tt | offset bench, extracted channel, referred to the photodiode |
| Same on the drawn core alone with kit MIM loads | 0.028 | | 0.167 | mV | 0 V and 0.5 V of swing, tt | core_offset bench of the core's configuration, extracted |
| DNL of the drawn N array alone from its group steps, every one of 30 mismatch samples (at most 0.25) | 0.013 | | 0.097 | LSB | tt, the kit's combined model set | arrays bench of the core's configuration, extracted |
| Difference of the drawn arrays' attenuations over 0.5 V (at most 0.5) | 0.000 | 0.000 | 0.000 | LSB | every corner | arrays bench of the core's configuration, extracted |
| Least bottom-plate gap of the drawn drivers, loaded by the drawn cells (at least 0.5) | 1.24 | 1.63 | 2.35 | ns | ff_hot, ss_cold | drivers_gap bench of the core's configuration, extracted |
| Readout noise after the pixel, referred to the photodiode (stretch, at most 0.5) | 0.189 | 0.243 | 0.292 | mV rms | ss_cold, ff_hot | noise bench, .noise estimate on the extracted channel |
| Memory, dark after full scale less dark after dark, without the photodiode's own swing difference. At tt the two dark conversions gave codes 7 and 8, with swings of -2.1 and 0.2 mV | -0.298 | -0.238 | -0.180 | LSB | ff_hot 85 C, ss_cold -40 C | channel bench, extracted channel |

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

The transfer at the three corners, from the 16-step ramp of the channel bench on the extracted channel:

![transfer](transfer.png)

DNL and INL of the real-number model over a fine ramp of at least 16 inputs a code, at each corner's own parameters with the weights measured on the extracted arrays:

![model linearity](model_linearity.png)

Energy a conversion by block at tt, with a column's logic (its own cells and a 256th of the sequencer) from the flow bench:

![energy by block](energy.png)

The drawn cells (nerca_comp, nerca_switches, nerca_pixel, nerca_cdac, nerca_hold, nerca_drivers):

![nerca_comp](nerca_comp.png) ![nerca_switches](nerca_switches.png) ![nerca_pixel](nerca_pixel.png)

![nerca_cdac](nerca_cdac.png) ![nerca_hold](nerca_hold.png)

![nerca_drivers](nerca_drivers.png)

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

benches/lib/characterise.tcl writes these files for any corner from the channel's own netlist, with the drawn cells extracted. It measures each N group's weight, the N dummy, the P array's 8-unit group and both top-plate parasitics by stepping VREFN (with the other top plate held at VCM), VREFP and each N group alone, measures the unit capacitor for the scale, fits the follower's polynomial to the P array's held level over ten exposures, choosing the lowest degree whose largest residual is under 0.1 mV, and places the comparator's threshold from rising sweeps of single decisions near a dark and near a full-scale column, driven through the arrays.

## Application notes

Release rst_n in the low half of a clock cycle. Ignore the first code after reset. Drive the references through low impedance with on-chip decoupling, because the arrays switch them every search cycle. Change motion, th and ref_code in the low half of a clock cycle, and hold ref_code from the falling edge in cycle 6 to the end of cycle 8 of a motion conversion, because the up trial's code is taken at the end of cycle 6.

In a sensor one nerca_seq drives every column's nerca_col. The sequencer gates the clock for all columns and sends each search bit its own clock, so a column's logic takes 7.75 pJ a conversion and 5.39 pJ a motion conversion whose pixel did not change (gate level, with a 256th of the sequencer). Both figures are above their design targets of 5 and 2.5 pJ. A static motion conversion takes 9.7 pJ of analog energy at tt against 13.0 pJ for a conversion, so a scene that does not move costs about 27% less in the channel and its logic together. The static figure is above its design target of 8.5 pJ, mostly from the drawn arrays' bottom-plate wiring, which the follower charges in each sample.

Choose th from the noise of a frame difference, about 0.5 LSB rms at tt (README, "Choosing th"). A th of 2 or more keeps false changes rare, and every step of th costs 1 LSB of sensitivity.

## How the figures were made

The channel and motion benches' figures come from `signoff run signoff/nerca.toml` on commit 3340218 in the working tree of an 8-core machine, which ended SIGNOFF OPEN with only row_setup_slack and row_hold_slack failing, for want of a row bench. From that commit on, the ramp and the motion bench run at ngspice's default truncation tolerance of 7, which the controller's XSPICE devices had cut to 1 before, and the ramp's codes moved by one at 4 of its 119 conversions (doc/design_notes.md). The other figures come from one clean-clone run of `.ci/run` on commit 4588faf, which ran `signoff run signoff/nerca_core.toml` (SIGNOFF PASS) and `signoff run signoff/nerca.toml` (SIGNOFF PASS), with 45.1 CPU-minutes and 11.6 minutes of wall time on 8 cores. The four planted faults of the channel were caught in both runs, with the same figures: the column reset wired to the pixel reset line by follower_energy_ratio (1.93), one unit of the N array's MSB cut from its bottom-plate track in the layout script by model_dnl (0.95 to 1 LSB, the code next to mid-scale never reached), a search that keeps a rejected bit by logic_bench (172 failures) and an up trial at ref_code + th by logic_bench (84 failures). The core's missing via was caught by LVS. The plots were drawn by `tclsh doc/plots.tcl --runs` on the sign-off folder of the run of 4588faf, with the comparator and drivers energy from `signoff sim benches/blocks.toml comp_energy --corner tt` and `drivers_energy` (schematic). In the energy plot the rest of the channel is the channel bench's total less those three blocks, so it mixes a dark conversion's follower energy with the ramp's average and is only a remainder.
