# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Pixel and column

**Photocurrent steps too large.** The channel bench sized its photocurrents for 33 fF on the photodiode node, and the ramp steps came out near 58 mV instead of 50 mV once the photocurrent was held to its exposure window. The node holds about 25.5 fF at tt (the 5 x 5 um junction, the follower's gate and the reset drain), so the bench now sizes them for 25.5 fF. The fit reads the real photodiode swing in any case.

## Capacitor arrays and switches

**Overdrive bench lost its probe.** With the switches placed as vector instances, `xm0col` became `xmcol[0]`, and ngspice cannot read `@` vectors of names with brackets. The switch groups are named as comma lists (`M5COL,...,M0COL`), so each device keeps its own name.

**COL switch overdrive under 0.15 V at ss_cold.** At L = 0.15 um the nfet_01v8_lvt COL switch had 0.14 V of overdrive with the column at 0.65 V. The low-threshold NMOS has its highest threshold at minimum length (0.83 V against 0.74 V at 0.35 um). The switch is now 0.35 um long, which gives 0.24 V (benches/cdac_overdrive.sp).

**False settling time.** With default tolerances the falling MSB step read 60 ns at tt. The 0.1 LSB band is 3e-4 of the top-plate level, finer than ngspice's default reltol. The step bench runs with reltol = 1e-5 and vntol = 1e-7 and reads 4.1 ns.

**Slow step bench.** A 0.05 ns print step capped the time step and made the step bench take a minute. A 2 ns maximum step brought it to 24 s.

## Comparator

**Hysteresis.** With a NAND SR latch driven directly by the latch nodes, a -1 mV input after a +1 mV decision read high (tt, 1.35 V common mode). The NAND input load depended on the stored state. Inverters now sit between the latch nodes and a NOR SR latch, so both nodes see equal loads in either state.

**Slow decisions at ss_cold.** With a regular-threshold input pair a 1 mV decision took 220 ns at a 0.7 V common mode. The pair is now nfet_01v8_lvt.

**Noise with regular-threshold latch NMOS.** At ss_cold and 1.35 V common mode the cross-coupled NMOS pulled the pair out of saturation during integration, and the estimate read 0.45 mV. Low-threshold cross-coupled devices give 0.11 mV.

**Noise with a wide tail.** A 4/0.15 um tail ended the integration in 0.12 ns, and the estimate read 1.8 mV. A 0.42/4 um tail and a 27 fF MIM capacitor on each latch node lengthen it to about 9 ns at tt.

**Metastable start of the SR latch.** The operating point of the symmetric NOR latch left OUT at 0.86 V at tt. One pull-down is wider (M18, 0.84 um), so the latch starts at a rail.

**False flips in the simulator.** With trapezoidal integration and a 1 ns maximum step the SR latch flipped in 12 of 30 mismatch samples, giving 12 mV of apparent offset. Gear integration gives the same decisions as a 0.1 ns step, so every bench that clocks the comparator uses method=gear.

## Drivers

**Drivers leaked most of the energy at ff_hot.** At ff_hot and 85 C the channel took 45.4 pJ a conversion, 28.2 pJ of it in the drivers (a supply a block, schematic). The kit's pfet_01v8 at L = 0.15 um leaks about 50 nA/um there, and about 0.1 nA/um at 0.2 um. Every PMOS of the arrays and drivers is now 0.2 um long or longer, and the shorter drivers have fewer static gates. The split below comes from a copy of the channel deck with a supply for each block, on the schematic at ff_hot, 85 C, in pJ a conversion.

| Block | Before | After |
|---|---|---|
| drivers | 28.21 | 3.55 |
| pixel (VDDPIX) | 4.41 | 4.41 |
| switches | 0.00 | 0.00 |
| P array (nerca_cdac, then nerca_hold) | 1.42 | 0.03 |
| N array (nerca_cdac) | 3.44 | 0.80 |
| comparator | 7.87 | 7.87 |
| total | 45.36 | 16.66 |

The comparator still idles at 112 nA there, mostly in three pfet_01v8 0.84/0.15 um devices of its output stage and latch (about 1.5 pJ), which were left for the drawn cell as they are. With the extracted core the channel bench reads 17.6 pJ at ff_hot, 85 C (clean-clone CI run of commit 4c1e277).

**Select gap short with one delay stage.** With the select's delay stage at NMOS L = 6 um, the drivers_timing bench (schematic) had SEL_G rise 0.99 ns after the column reset let go at ff_hot, under the 1 ns bar. L = 12 um gives 1.9 ns at ff_hot.

**Static follower energy fell by 1 pJ.** With the shorter drivers the reference switches open about 1 ns after bot rises, while the sampler still pulls the top plate to VCM, and the floating bottom plates follow it up by about 0.5 V. The static column then charges them less in cycles 1 and 5. The follower ratio moved from 0.120 to 0.122 on the schematic at tt, and the dynamic energy did not move.

## Channel bench

**Top plates ringing with the extracted core.** With the extracted comparator in the channel, trapezoidal integration left the floating top plates ringing by about 5 mV from one time point to the next after the reference switches closed, and the offset bench read 5.6 mV at 1 sigma. Gear integration shows no ringing. The channel and offset benches now integrate by Gear, as a `.option` card so that it also holds after a `reset`. A channel point at tt (`signoff sim`, extracted core) then takes 187 CPU-seconds against 159 by the trapezoidal rule, and three of the ramp's codes move by one.

**Codes alternating between 254 and 1.** The first ramp ran the controller's port order (cmp_clk before dac7) into the channel, whose cmp_clk port comes after dac0. The comparator was clocked by dac0. The bench now writes the two port orders from separate lists.

**Photocurrent inside the sampling windows.** The photocurrent wave had no zero point at the start of each exposure, so the current ramped up through the pixel reset and both sampling windows. The reset levels fell by 10 mV a conversion and the dark conversion after a full-scale one read 3 codes off the next. Each exposure now starts with a zero point, and the reset levels repeat within 0.5 mV.

**A channel point over 13 CPU-minutes.** A 0.5 ns print step in the tran line also capped the time step at 0.5 ns. The deck now uses a 5 ns step, a 50 ns maximum step and saves only the vectors that it measures.

**Still 7.5 CPU-minutes a channel point.** With the step fixed, one point of the first cut's ramp took 7.5 CPU-minutes alone at tt, against 4.5 in the plan. Device evaluation was three quarters of the time. Three faster integration settings were tried and dropped, because they moved the floating photodiode node by 6 to 9 mV: gear integration (then 1.7 times slower), `bypass=1` and reltol = 2e-3. The fix was fewer devices. The held P array (nerca_hold) has no search decode, and the drivers lost the code buffers and most of their delay stages, which took the channel from 447 MOSFETs to 249. On the schematic at tt the point then took 130 CPU-seconds with every code unchanged.

**Only one cell in the command bench's netlist.** signoff gives a command bench only the cells named in its `cell` key, so the channel bench first failed on an unknown subcircuit. The channel and ssf_search benches now name all six leaves.

**Memory read as a whole code.** The first R3 figure was the difference of two dark codes, and it read -1. The 8-code pedestal puts a dark input on the decision level of bit 3, so 0.4 mV of difference in the sampled swings flipped one code, and a code difference cannot resolve 0.5 LSB. The bench now compares the two dark conversions' top plates with the MSB on trial, scales them by the 64-unit step to the next trial and removes what the swings explain. It reads -0.10 LSB at tt.

**Channel points at the bench's 20-minute limit on a slower machine.** On an 8-core machine where a channel point's ramp took 773 to 976 CPU-seconds and its block runs 189 to 239 (against 129 to 143 and 33 to 40 on the machine of the run of 4588faf), a clean-clone run of .ci/run of fc0c8b7 failed because the channel bench had not finished after its 20 minutes at tt and at tt and ff_hot at -40 C, and the project's CI of 60ee182 failed its spec check after 2453 s. Each point runs the whole ramp and then its own block runs. ngspice printed "Reducing trtol to 1 for xspice 'A' devices": the controller's d_cosim devices cut the truncation tolerance from its default of 7 to 1. The channel and motion decks now set xtrtol=7. On the first 30 us of the ramp at tt the solver then made 44714 iterations over 12231 time points, against 70677 over 21570 (copies of the deck of the clean-clone run of 60ee182, `rusage all`). `.options klu` ran 8% faster than the default solver at trtol 1 and 39% slower at trtol 7, in runs made beside other runs, and `bypass=1`, itl4=25 and maxord=3 left the iterations within 1%, so none of them is used. The whole ramp at all seven points, rerun from the same decks with xtrtol=7, moved the photodiode swings by at most 0.20 mV (0.09 LSB) and 4 of the 119 codes of its 17 conversions by one: 48 to 49 at ss_cold, -40 C, 104 to 105 at ss_cold, 85 C, 121 to 122 at tt, -40 C and 239 to 240 at tt, 85 C. Two of them were rerun to that conversion at reltol 3e-5: the code at tt, -40 C was 121 at trtol 1 and 122 at trtol 7, and the one at ss_cold, 85 C was 104 and 105, so those two decisions lie within trtol 7's truncation error; the other two were not rerun. fit_error_lsb moved by -0.07 to +0.30 LSB, to at most 0.89 LSB (tt, -40 C). The README's make ramp and make motion, which CI also ran, repeated the sign-off's channel and motion points at tt (about 1120 CPU-seconds in the clean-clone run of 60ee182), and CI no longer runs them; tests/typical.test judges their logs. The bench's time-out is left at 20 minutes.

## Offset benches

**Offset carrying the MSB's capacitor mismatch.** The first pixel-path offset was TOPP - TOPN at the comparator input with the MSB on trial, so it held the MSB group's mismatch and was not referred to the pixel. The offset bench now drives the channel's control lines for one conversion with the N array on code 8, so both arrays put their 8-unit capacitor on VREFP. It reads the top plates 250 ns after the reset sample, where the first decision falls, and refers their difference to the photodiode with the gain from a second run of the same mismatch draw 50 mV away.

**Select falling with the sampler.** Referred to the photodiode, the first run of that bench read 1.25 mV at 1 sigma at a swing of 0 (schematic, tt, 30 seeds), though the column difference of the two samples varied by only 0.20 mV. The N top plate tracked the column with a slope of 0.905 against 0.967 on the P side, and its residual was 1.0 mV. SEL_G falls through four stages and the sampler gate rises through three, so the two edges race, and MSEL's gate overlap pulls the column down by 1.5 mV at that instant. How much of that step the sampler catches then depends on the drivers' mismatch. With the bench's select falling 20 ns after the sampler opens, the figure fell to 0.03 mV. The shortened drivers still started SEL_G's fall 0.1 ns before the sampler gate reached 90% of its swing, at all three corners. The select's driver now delays both edges, through one inverter with an NMOS 12 um long and a PMOS 2 um long, so SEL_G falls 2.1 ns (ff_hot) to 5.8 ns (ss_cold) after the sampler opens (drivers_timing, schematic). The drivers_timing bench holds that gap to 1 ns or more.

**Solver noise in the offset.** At ngspice's default reltol of 1e-3 the offset bench read 0.041, 0.163 and 0.268 mV at 1 sigma at swings of 0, 0.25 and 0.5 V (clean-clone CI run of commit 3ecfd9a, extracted core, 30 seeds). Rerun at reltol=1e-4, six seeds at 0.5 V moved by 0.45 to 0.72 mV each, so the tolerance added about 0.1 mV of scatter from seed to seed. With reltol=1e-4 in both offset benches, `signoff sim` read 0.022, 0.033 and 0.112 mV for the channel and 0.028 and 0.167 mV (was 0.020 and 0.172) for the core alone. A sample at 1e-4 takes 9.7 CPU-seconds against 5.5.

**Vectors of the first run lost after a reset.** In the offset benches, `reset` and a second `tran` start a new plot, so the first run's measures were no longer found. The benches name them by plot (`tran1.top_difference`). `alterparam exposure={probe}` failed too, because the deck defines probe after exposure. probe is now a `.csparam` and is passed by value.

## Follower benches

**Planted fault not caught.** The first static follower was a second nerca_channel with its column reset held off. The planted fault rewires the column reset inside nerca_channel, so it reached the static copy too, and both energies rose together (100 pJ and 693 pJ, ratio 0.145, still under 0.25). The static follower is now built from the channel's leaves on the same load, with the column reset's gate tied low, and the fault gives a ratio of 2.12.

**Static bias below the least.** benches/ssf_bias.sp first held 3.4 uA, the plan's estimate, and ssf_search found 3.56 uA as the least bias that settles at ss_cold, so bias_excess_pct read -4.6%. The file now holds 3.64 uA, 2.1% above the least.

## Noise bench

**Sampler noise of 0.44 mV.** The first sampler estimate integrated the noise of the full array, bottom-plate switches included, up to 100 GHz. By equipartition that gives kT/C of the top plate's small capacitance to ground, not of the array. The estimate now lumps the 256 units into one kit MIM with its bottom plate at AC ground and reads 0.10 mV referred to the photodiode.

## Layout

**First generated device missing.** LVS found one nfet_01v8_lvt in the pixel where the schematic has two. Magic's generator places no instance before a box has been drawn, and says nothing. Each script draws a box before its first device.

**Second sampler missing.** LVS found one pfet_01v8 in the switches where the schematic has two. Asked a second time for the same sizes, the generator places nothing. MSN is placed as the mirror image of MSP's own generated cell, which also makes the two samplers exact mirror images.

**Contact spacing in the pixel.** Magic's full rules found the VDDPIX well tap 0.185 um from the follower's gate contact (licon.14, 0.19 um) and MSEL's lower gate contact 0.185 um from the substrate tap (licon.9 and psdm.5a, 0.235 um). The devices above the tap moved up by 0.05 um and the well tap by 0.01 um.

**Ports on generated metal.** LVS refused the COL and COL_RST_G labels of the switches, because they sat on the generator's metal and not on shapes of the top cell, and the reset gate pad was under met1.6's least area. Top-cell metal1 now covers the reset drain and a wider gate pad, and the labels sit on it.

**Vias on the generators' strips.** Magic's full rules found several hundred via enclosure faults (via.5a, met2.5) in the comparator. The generator's metal1 source and drain strips are 0.23 um wide, narrower than a via1 with its enclosure. Each via now draws both metals stretched along its strip or track.

**Poly contact spacing in the comparator.** PMOS devices sharing diffusion at a 0.44 um pitch, with gates contacted alternately at the top and the bottom, put a poly contact 0.20 um from the next gate (poly.2, 0.21 um). The precharge and cross-coupled PMOS are separate devices at a 1.0 um pitch.

**Generator drew no metal.** Called under `units microns`, `magic::gencell` drew the comparator's MOSFETs without contacts or metal1 and with a wrong n-well. The script sets `units internal` around each call.

**N-well notches and MIM spacing.** The drawn n-well stopped 0.02 um short of the generators' own wells (nwell.2a), and the clock riser sat 1.34 um from the capm of an integration capacitor (capm.11), because the generated MIM is centred on its metal3 and not on capm. The well covers every generated well, and the capacitors sit at 4.0 um either side of the axis.

**Systematic offset from the wiring.** The first drawn comparator had FP beside TAIL over a longer run than FN (1.49 against 0.99 fF), and LP ran beside the clock poly with 0.04 fF more coupling than LN, which moved the trip point by 0.1 mV. TAIL now runs on the middle track between FP and FN, and LP and LN are twisted at the centre with CLK lifted to metal4 above the pair. The extracted comparator trips within 50 uV of the schematic's trip point.

**Blank layout pictures.** `plot pnm` under Magic's null display drew only a few contact cuts, because the null display loads no layer colours. `make pictures` runs Magic with its X display under xvfb-run.

**Metal3 short of the track-end vias in the drivers.** Both DRC decks found the via2 at each end of the drivers' four metal3 tracks enclosed by 0.04 um of metal3 along the track (m3.4, 0.065 um). Each track stopped at the edge of its end via's metal3, which the via helper stretches across the track and not along it. The tracks now run 0.17 um past their outer vias.

**Bottom-plate gap read short at the default tolerance.** At ff_hot the drivers_gap bench on the extracted drivers read 1.31 ns, against 1.53 ns with 20 ps steps, because the solver crossed the output edges in steps of up to the 0.5 ns limit. The deck sets reltol to 1e-4, which reads every corner within 0.015 ns of the 20 ps run at the same cost (about 9 s a corner).

**A bottom-plate contact on every unit.** With `bconnect 0` the MIM generator still draws its bottom-plate contact, a via3 with a metal4 pad 0.85 um beyond the capacitor, so a 1.3 um unit is a 3.16 x 1.7 um plate of metal3. The arrays turn every other column round, so that the contact ends of two columns face each other across a channel of bottom-plate tracks and their metal4 pads stand between the tracks and the straps.

**Slivers on the unit's plate.** In a trial grid, the metal3 of a via2 drawn in the top cell on a unit's plate was stretched on two sides only, and Magic checked those 0.025 um slivers on their own (met3.1, met3.6, met3.4) although the plate lies under them. Each unit's via2 now sits on a 0.5 um square of metal3 in the top cell.

**Via landings on metal3 and metal4.** Magic asks for 0.025 um of metal3 all round a via2 and 0.005 um of metal4 all round a via3, and the kit's deck for 0.065 um of metal3 round the via2 cut. With the helpers' one-direction stretch the first arrays had 486 short via2 landings in Magic and 348 in the kit's deck on 0.3 um lines, and the via3 of the VSS column stood out of its 0.3 um bar. The arrays land via2 and via3 on squares, and their metal3 lines are 0.34 um wide, at a 0.65 um pitch in the decode.

**Gate links past the PMOS contacts.** The metal1 link from each decode column's PMOS gate contact to its NMOS gate contact reached 0.085 um past the contact of the 1.26 um PMOS, 0.12 um from its source and drain strips (met1.2, 192 places). Each link now ends inside its own contact.

**REF_G beside a lane.** In nerca_hold the inverter's output rose 0.095 um from the dummy unit's VREFN lane (met2.2). Both are REF_G, and they are now joined.

**Wide metal4 over the channels.** The VSS shields over the track channels are wider than 3 um, so they must clear the units' metal4 contact pads by 0.4 um, not 0.3 um (met4.5b, 2640 places in Magic, m4.5ab in the kit's deck).

**A riser under a dummy capacitor.** Once the channels were widened for the guard tracks, group 7's riser ended 1.335 um below a bottom dummy's capacitor (capm.11 asks for 1.34 um, and capm.2b_a in the kit's deck fired too). The bus band now ends 0.4 um below the VSS bar.

**Arrays not redrawn.** `make layout` did not redraw the arrays after a change to their shared grid file, because each GDS depended on its own script alone. The rules now name the shared files.

**Small groups heavier a unit.** In the first drawn arrays each group's extracted coupling from its bottom-plate net to TOP was 0.389 fF a unit for group 7 and 0.398 to 0.422 fF a unit for groups 3 to 0. Groups 5 to 0 together came out 0.41 fF heavier than their share against group 6, and the extracted capacitances put the DNL at code 64 at -0.089 LSB and at code 128 at -0.065 LSB. The same grid without its tracks gave 0.385 fF for every unit, so the excess came from the tracks. The ones next to the plates coupled about 0.8 aF a um to TOP, and the tracks of the small groups are long for their few units. A metal4 VSS shield over each channel and a VSS guard track at each side of it bring every group within 0.008 fF of its share, and the DNL from the extracted capacitances to 0.004 LSB or less. TOP's capacitance to VSS rose from 35.5 to 40.3 fF, the same in both arrays.

## Channel on the drawn arrays

**Unit count refused by the extracted arrays.** The first channel point on the extracted arrays stopped in the characterisation, which counted each array's units by bottom-plate net. The extraction names those nets in lower case (b7, bd) and adds the 84 units of the dummy ring with both plates on VSS. The count now ignores case and skips units whose plates are both on the cell's ground. It also counts the held array alone, because the searched array's weights are measured (the next entry), and an N array with a unit cut from its track then shows in the model's weights instead of stopping the bench (the planted 127-unit MSB reads 127.1 units and model_dnl 1 LSB at tt, `signoff sim` of the model bench on a patched copy).

**Dummy read too large from a reference step.** The model's weights are measured by stepping VREFN and VREFP and each N group alone, and the first run read the N array's dummy as 6.49 fF, where one unit is about 4.4 fF (tt, schematic arrays, `signoff sim` of the channel bench). VREFN moved both top plates together, so their coupling through the comparator's input pair counted as array. Each array's VREFN step is now taken with the other top plate held at VCM by its sampler, as it is in effect while the other array is released in a conversion. The dummy then reads 4.51 fF and the top-plate parasitic 39.2 fF against 37.1 fF.

**Energy up with the drawn arrays.** On the extracted arrays and drivers the channel takes 13.1 pJ a conversion at tt against 11.4 pJ with the arrays as schematics (`signoff sim` of the channel bench, both with the drawn drivers), and 1.4 to 1.9 pJ more at every point. The follower charges each array's bottom-plate wiring, about 400 fF to VSS an array with the guard tracks and shields, to the column level in each sample. A motion conversion whose pixel did not change takes 9.83 pJ at tt, above the plan's 8.5 pJ target, and stands in signoff/pending.

**Static bias 15% under the least with the drawn arrays.** The first clean-clone run on the extracted arrays (commit 2f1a2ff) failed ssf_bias at -15.3%: the static follower's least bias that settles at ss_cold rose from 3.56 to 4.30 uA, because the arrays' bottom-plate wiring loads the column while it samples. benches/ssf_bias.sp now holds 4.39 uA, 2.1% above the least (`signoff sim` of ssf_search at ss_cold), and the follower's energy ratio reads 0.124 at tt (7.04 pJ dynamic against 56.8 pJ static, `signoff sim` of the follower bench), both on the extracted channel.

## Controller
## Controller

**Comparisons written as redirections.** In an ngspice control block `let x = a > b` redirects output to a file named b. The smoke deck uses `gt`.

**Commas dropped by echo.** ngspice's echo drops commas outside quotes, which broke the summary line. The text is quoted.

**$isunknown on a concatenation.** Icarus 13 flagged fully known outputs as unknown through $isunknown on a concatenation. The testbench checks the reduction XOR of a declared 25-bit wire against 1'bx.

**vlnggen naming and exit status.** vlnggen names its library after a .v source and exits 0 when the build fails. The make rule builds in a fresh folder, takes whatever library is left and fails if there is none.

**d_cosim bit order.** d_cosim takes each vector most significant bit first. The bench lists the inputs as cmp_out, rst_n, clk and the outputs from out_vec[24] down.

**No reset edge in Icarus.** A `logic rst_n = 1'b0` initialiser makes no falling edge, so the asynchronous reset took effect only at the next clock edge. The testbench starts rst_n unknown and drives it low at 10 ns.

**Icarus static initialisers in a procedural block.** Written as `int index = started - 2;` inside an `always` block, the index was set once at time 0 and then went stale, with only a warning, so most checks of the logic bench went wrong. The bench now declares and assigns in two statements, and benches/logic.tcl fails on any compiler message.

**Icarus string compares in a case.** A `case` on a string printed "VVP ERROR: %cmp/u operand width mismatch" while running and still exited 0. The model compares parameter names in an if chain, and benches/logic.tcl fails on any VVP ERROR, FATAL, ERROR or warning line.

**Arrays in Icarus.** Icarus has no associative arrays and passes no unpacked array to a function, so the model keeps each capacitance in an array indexed by side (P or N).

**A dark input on a code edge.** With zero swing and ideal parameters the N array at trial code 8 matches the P array exactly, so TOPP - TOPN is 0 and the comparator rejects the tie. An ideal dark conversion gives 7, and code 8 holds for any swing above 0 and up to 1 LSB. The self-checking bench's dark input carries a quarter LSB of swing.

## Controller flow

**Delay cells on the ports.** The stock flow's port buffering put a clkdlybuf4s15_1 on 2 inputs and 25 outputs. flow/config.mk names sky130_fd_sc_hd__buf_2 for port buffers.

**Switching activity on the ports alone.** With the gate-level testbench dumping only the netlist's top level, OpenROAD annotated 28 pins and left 543 without activity. The testbench now dumps one level deeper, to the cells' pins, and the flow bench fails if any pin other than a clock pin has no activity.

**Empty router report at zero violations.** The detailed router writes an empty DRC report when it finishes clean, so an empty file cannot be told from a lost one. The flow bench reads the DRC markers of the routed database and checks them against the router's own count.

**Controller energy above the channel's.** The routed controller takes 46 pJ a conversion at tt_025C_1v80 (6.57 uW over 7 us, flow bench, gate-level activity of one conversion), four times the channel's 11.5 pJ. The clock tree and the 40 flip-flops take most of it. The specification reports this figure apart from the channel's 30 pJ, and no row bounds it. The controller is now split into a sequencer, one a sensor, and a column register whose registers are clocked through gates, and the flow bench reports a column's share (the entries below).

**Placement full after the split.** With the sequencer and the column synthesised apart and the motion trials added, the cells filled 82% of the 70 x 70 um die and the detailed placement after the clock tree failed on four cells. The die is now 90 x 90 um, about half full.

**Clock trees on gated clocks.** Left to find its own clock nets, the tree builder put a tree of three clkbuf_16 on each of the column's gated clocks (4 to 8 flip-flops each) and another on cmp_clk once it was a clock. The gated clocks' trees took 6.6 pJ of the column's 16.3 pJ a conversion (the flow bench's power script on that routed netlist). The tree is now built from clk alone, of clkbuf_2 and clkbuf_4 without dummy loads, and the column's clock gates drive their registers directly.

**No gating check on the comparator's clock gate.** OpenSTA infers a clock gating check only where the gated clock reaches a register, and the gated cmp_clk leaves the block through a port, so the enable of that gate was unconstrained. The constraints state the check as a data check against the gate's clock pin, with multicycles that pair the same edges as an inferred check. A hold repair once put a delay cell between the latch and that gate, so the constraints find the enable from the gate and the flow bench follows buffers from each latch to its gate.

**Zero setup slack from borrowing latches.** The latch of the comparator's clock gate opens at the edge that launches its enable, and the dac gate's latch takes ref_code late in the low half, so both borrow and report a slack of exactly 0. The flow bench leaves a borrowing latch's end out of setup_slack_ns, whose margin then shows on the path after the latch. A borrow beyond the latch's limit is negative and still counts.

**Loads set after a power report are ignored.** OpenROAD keeps the power it has computed, so a set_load after the first power query changed the delays but not the power. The flow bench runs each window's power in two sessions, with the routed loads and with the 256 columns' loads, each set before the activity is read.

**Crashes on port queries.** get_ports -of_objects a net with -filter crashed this OpenROAD (signal 11 in dbNetwork::direction), and get_nets -of_objects a port is refused. The power script compares port names with all_inputs instead.

**Column energy above its targets.** With the dac register clocked through its own gate at 9 edges and four clock gates that saw every clock edge, a column took 11.3 pJ a conversion and 7.5 pJ a static motion conversion. Each search bit now has a clock of its own from the sequencer, which pulses only at the load edge, at the edge that sets the bit and at the edge that resolves it, so the 8 bits take 23 clock edges a conversion instead of 72. The motion trial register, the flags and the result take shared clocks of their own in the same way, and the column has no clk pin. dac is taken from the search register, or from the trial register in motion mode until a change is found, through one select. A column now takes 7.75 pJ a conversion and 5.39 pJ a static motion conversion at tt_025C_1v80 (`signoff sim` of the flow bench, routed netlist), against design targets of 5 and 2.5 pJ. The outputs of nerca_ctrl are unchanged: the previous RTL and this one, run side by side in Icarus over ten runs of 6,001 random conversions each, about half of them motion conversions, with resets, differed in no cycle. The table splits a conversion.

| Part | Energy a conversion |
|---|---|
| search register, 8 flip-flops clocked 23 times in all | 1.45 pJ |
| hold buffers between the search and code registers | 0.38 pJ |
| column logic, with the dac select | 1.60 pJ |
| port buffers of the column | 1.77 pJ |
| comparator clock gate | 0.48 pJ |
| code register and its clock gate | 0.51 pJ |
| motion trial register and flags | 0.12 pJ |
| a 256th of the sequencer's side (bit clocks 0.67, cmp_clk 0.23, switch lines 0.26, other register clocks and steps 0.11, clock tree and sequencer cells 0.17 pJ) | 1.44 pJ |

In a static motion conversion the column's own 3.7 pJ is the trial register and flags (1.0 pJ), which take both trial codes, the search register (0.9 pJ), clocked at the load edge and by the other columns' search while it holds its bits, the logic (0.6 pJ), the port buffers (0.5 pJ) and the comparator clock gate (0.4 pJ). The sequencer's side adds 1.7 pJ, of which the bit clocks take 0.67 pJ.

A pulse on a shared clock costs a column about 29 fJ on the line (its pins and a column pitch of wire) and about 47 fJ in each flip-flop that it clocks. A latch and AND gate on clk would cost about 39 fJ every cycle, which is why the column's gates run on the comparator clock and on the result clock only. The code register's clock passes a second gate in the column, so the hold repair put a delay cell on seven of the search bits. They cost 0.38 pJ a conversion and nothing where the column is not searching.

The select in front of dac moves only at the load edge and at the down trial's edge of a column that changed. A bit that is equal on both sides may glitch there for a gate delay, while the registered dac before it could not.

Two variants were routed and not kept. Showing the trial codes straight from the adders saved one load of the trial register in motion mode, but it needed a multicycle path from ref_code to dac, and its wider select took more than it saved (7.95 and 5.42 pJ). Letting only the bit on trial follow the comparator changed little once synthesised (7.79 and 5.32 pJ).

## Model

**Top-plate parasitic from capacitors alone.** The first characterisation took each top plate's parasitic from the capacitors in the netlist (21.4 fF on TOPP, 20.5 fF on TOPN) and the follower's transfer from the column voltage at the sampler's edge. The model's codes then ran up to 2 LSB below the transistors' near full scale at tt, -40 C (channel bench, extracted core). The top plates read 1.9 to 5.6 mV above the model's (a copy of the characterisation deck at tt, -40 C with the top plates measured), because the comparator's input devices and the samplers' junctions load them as devices and not as capacitors. The characterisation now sets the N array's parasitic from the top plate's step when bit 6 is set (about 40 fF), keeps the netlist's P-N difference, and reads the follower's transfer back from the P array's top plate, so the model's top plates equal the transistors' at code 8.

**Reset sample above the signal sample.** At the reset level the N top plate sits 0.9 to 2.0 mV above what the P array's transfer gives it, at each of the seven channel points (`signoff sim` of the channel bench, extracted core). The reset sample follows the pixel reset by 1 us, while the signal sample follows an exposure. The characterisation runs cycles 1 to 6 of a conversion once, reads this difference there, and adds it to the comparator's threshold. The signal samples at the other exposures take the column reset, the sample and the pixel reset alone, which keeps the block runs near 45 CPU-seconds a point (60 with seven points at once). Most of this difference came from the transfer run's own first level (see Dark step a code low in the model, below).

**Comparator decisions scattered by the solver's tolerance.** Trials that sample both arrays from a driven column and clock the comparator once gave decisions that did not turn once along a rising input. At ff_hot, -40 C with a dark column a rising sweep read 0000111111111101111 and a falling one 1111110000000000100, and the thresholds seemed to follow the previous decision and to move by up to 2.7 mV with the common level. The StrongARM's first nodes swapped their lead about 25 ns into the evaluation against 1.8 mV of input. With reltol=1e-4 every sweep turned exactly once, rising and falling sweeps gave the same edge at tt, at tt, 85 C and at ff_hot, -40 C, and the edges lay within 0.7 mV of what the capacitances alone predict. The transistor ramp at ff_hot, -40 C moved two codes by one. The channel bench and the characterisation now run at reltol=1e-4, which takes the ramp at ff_hot, -40 C from 107 CPU-seconds (clean-clone CI run of commit 2d3784a) to 187 (the same deck at reltol=1e-4, run alone), on the extracted core. The characterisation measures the threshold near a dark and near a full-scale column, and the model's threshold moves linearly with the common level between them.

**Follower fit past full scale.** With exposures up to 0.77 V the brightest levels at ff_hot, -40 C left the column near ground, where the follower is cut off, and the fit's residual rose to 1.2 mV. Levels whose held column is under 50 mV lie past full scale at every point and are left out of the fit.

**Decisions that fall again.** The first comparator trials required the decisions to rise once along the rising column difference and failed where one decision beside the edge came out the other way. The edge is now placed by the count of low decisions, which gives the same edge for a clean turn.

**First decision of a run.** The first comparator decision after the start of a transient came out low whatever its input (+2.7 mV in a falling sweep). A trial at the sweep's first difference now leads each run and is not counted.

**Dark step a code low in the model.** The channel bench read the dark step as 7 on the transistors and 6 in the model at tt and at tt, -40 C (`signoff sim` of the channel bench, model against the extracted core). Its swing of -2.2 mV puts it near the edge of code 7. With bit 0 on trial at tt, the extracted core's top plates differed by +0.22 mV 10 ns before the decision (a copy of the channel deck), and the model's by +0.48 mV against a threshold of 0.97 mV, of which 1.54 mV was the N top plate's lift over the P array's transfer. The model thus put the difference 1.28 mV (0.66 LSB) below the transistors', against 0.6 mV or less on the other unsaturated steps. The lift came from the transfer run, whose level 0 was sampled with the N top plate still at its operating point (1.69 V), above VCM. That held the comparator's floating tail at 1.39 V through the sample, and the tail then fell 0.31 V before the top plate was read, against 0.13 to 0.15 V at the later levels and in a conversion. Level 0's P top plate read 1.55 mV low (copies of the transfer run and the channel deck at tt). The follower fit bent at its dark end to meet that level and the lift took the same error, so the two cancel except near the reset level. The follower's slope near dark (0.10 mV on this step), the comparator trials' 0.4 mV grid (0.17 mV) and the parasitic each moved it less. The transfer run now leads in with a dark reset sample, so the N top plate sits below VCM as it does after any conversion. The lift reads 0.06 mV at tt (was 1.54) and -0.02 to 0.10 mV at the other points (was 0.98 to 2.05), and the model reads 7 for the dark step at tt and at tt, -40 C. model_error_lsb stays 1 at every point.

| Point | tt | tt, -40 C | tt, 85 C | ss_cold, -40 C | ss_cold, 85 C | ff_hot, -40 C | ff_hot, 85 C |
|---|---|---|---|---|---|---|---|
| model_steps_differing, before | 4 | 6 | 2 | 1 | 3 | 3 | 2 |
| model_steps_differing, after | 3 | 3 | 3 | 2 | 3 | 3 | 2 |
| model_mean_difference_lsb, before | 0.125 | 0.125 | 0.125 | 0.062 | 0.188 | 0.188 | 0.000 |
| model_mean_difference_lsb, after | 0.188 | 0.062 | 0.188 | -0.125 | 0.188 | 0.188 | 0.125 |

Every step that still differs lies within 0.26 LSB of the model's own decision level, where the two dark steps lay 0.25 and 0.37 LSB from it before. All but the two at ss_cold, -40 C read a code high, the dark steps at tt, 85 C and ff_hot at both temperatures among them. In a search the comparator decides about 0.2 to 0.3 mV higher on its measured top plates than in the single trials that place the model's threshold (a copy of the channel deck at tt against a 0.1 mV sweep of the trials), and the dark step after a full-scale conversion also carries the channel's memory (memory_lsb -0.26), which the model does not have. On the model bench the INL fell from 1.11, 0.91 and 1.23 LSB to 0.68, 0.87 and 0.59 LSB at tt, ss_cold and ff_hot, and the DNL reads 0.04 LSB or less (`signoff sim` of the model bench).
