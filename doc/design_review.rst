Design review
=============

The plan was reviewed before design work started, by hand calculation and
without simulation (R1 to R11). The first cut was then read as netlists and
rerun (F1 to F8). The changed plan of the second piece of work (the held
array, the retimed drivers and the drawn core) was reviewed again by hand
calculation, from the specification and the changed plan alone (C1 to C5).
Every finding below was fixed in the plan or the design, and
no limit of the specification was eased. The last two columns name the test or
run that covers each finding and say whether it exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - ss_cold (1.62 V, -40 C), cycle 7: transmission gates near mid-rail
       have neither half on, so the MSB trial settles half way in 250 ns and
       the search is wrong by tens of codes.
     - high
     - VREFN 0 V and VREFP 0.5 V on nfet_01v8_lvt switches, COL switches
       nfet_01v8_lvt, VCM 1.45 V on a PMOS sampler. The COL switch is
       0.35 um long, because the low-threshold NMOS has its highest threshold
       at minimum length.
     - benches/cdac_step.sp (MSB step to 0.1 LSB in 100 ns at ss_cold) and
       benches/cdac_overdrive.sp (least overdrive), run by ``make blocks``;
       rows linearity_corners and monotonic_corners at ss_cold
     - yes; met at every corner
   * - R2
     - Every corner, cycle 2 to 3: the pixel reset can conduct before the
       sampler opens and lift the column by about 15 LSB/ns.
     - high
     - pix_rst rises on the falling clock edge inside cycle 3.
     - ordering assertion in tests/rtl/nerca_ctrl_tb.sv (``make test-rtl``);
       rows linearity_typical and linearity_corners
     - yes
   * - R3
     - tt, cycles 5 and 6 after a code with bit 7 set: reference switches and
       the column switch conduct together, so the reset level depends on the
       previous code.
     - medium
     - A decode per capacitor in nerca_cdac (an inverter and a cross-coupled
       NOR3 pair), with BOT_G and BOT_LATE_G from the drivers as a
       break-before-make pair.
     - channel bench: a dark conversion after a full-scale one against a dark
       one after a dark one, compared on the top plates with the MSB on trial
       and printed as memory_lsb (-0.10 LSB at tt, within 0.13 LSB at all seven
       points, on the schematic)
     - yes; printed, no locked row
   * - R4
     - tt, follower bench: the static run, the pixel state before the first
       sample and the path of the static bias were undefined.
     - medium
     - The static run holds sel and its sink for all 14 cycles; the dynamic
       run is a dark conversion after a warm-up; the bias lives in
       benches/ssf_bias.sp, read by both benches.
     - rows follower_energy_ratio and ssf_bias
     - yes
   * - R5
     - Model bench, any corner: codes 0 to 7 are never reached, so a DNL over
       0 to 255 fails a correct design, and one that skips unreached codes
       misses an MSB of 127 units.
     - medium
     - DNL and INL over the codes strictly between the dark code and 255; an
       unreached code inside counts as DNL -1.
     - tcltest cases of the DNL measurement; the MSB fault caught by
       model_dnl
     - yes; the fault reads 1 LSB at every corner
   * - R6
     - ss_cold, cycles 2 and 6 near dark: a near-minimum select device limits
       the column like a second follower, compressing dark steps by 1.4 to
       3 LSB.
     - medium
     - MSEL sized like MSF, 2/0.5 um.
     - row linearity_corners at ss_cold
     - yes; met
   * - R7
     - Every landing: the extracted-core rows had no locked home, or the ramp
       ran twice, leaving CI no margin.
     - medium
     - The drawn cells get layout keys in nerca.toml; nerca_core.toml (kind
       analog) holds DRC, LVS, extraction and one short row on the core.
     - CPU and wall time printed by .ci/run, with both configurations and
       the extracted core
     - yes
   * - R8
     - tt at -40 C and the other at-temperature points of model_agreement:
       the channel run had no block runs of its own point.
     - medium
     - One characterisation script called by the channel and the model
       benches.
     - row model_agreement at all six points
     - yes; met, 1 LSB at each
   * - R9
     - tt: no bench printed the controller's energy from its gate-level
       netlist.
     - medium
     - The flow bench prints controller_energy_pj from report_power on the
       routed netlist.
     - the flow bench's printed figure
     - yes; 46.0 pJ a conversion
   * - R10
     - tt: the follower's body-effect curvature leaves 0.6 to 0.7 LSB after
       the fit, so the old split summed to 1.55 LSB.
     - medium
     - tt split re-made as quantisation 0.5, follower 0.7, arrays and
       switches 0.1, comparator 0.1 LSB.
     - row linearity_typical
     - yes
   * - R11
     - Noise bench: at the sampling instant the comparator is in precharge and
       a DC operating point leaves the dynamic follower at picoamps.
     - medium (stretch row)
     - Three labelled estimates: the follower held at its sampling-instant
       current by a bench sink and shaped by the double sampling, the
       samplers' kT/C, and the comparator held in its integration phase and
       windowed by its integration time.
     - row readout_noise
     - yes
   * - F1
     - Every change to nerca_cdac, nerca_comp or nerca_drivers: the sheets
       were written by Tcl generators and a schematic writer, so the drawn
       schematic was not the source.
     - medium
     - Generators and writer deleted; the sheets are the sources, and
       nerca_cdac places each binary group as one vector instance.
     - ``make netlists``; the device lines of nerca_cdac (407) and
       nerca_drivers (154), sorted and without instance names, showed no
       difference before and after
     - yes
   * - F2
     - ff_hot, 85 C: 45.8 pJ a conversion, most of it leakage of 0.15 um
       PMOS in the drivers.
     - medium
     - Every PMOS of the arrays and drivers 0.2 um long or longer, fewer
       driver gates. The split by block is in the design notes.
     - energy_pj printed by the channel bench at all seven points and given
       in the README (design target 30 pJ, no locked row)
     - yes
   * - F3
     - A landing on a 2-core machine: 118 CPU-minutes before the extracted
       core and its configuration were added.
     - high
     - nerca_hold without a search decode for the P array and shorter
       drivers (447 to 249 MOSFETs in the channel).
     - CPU and wall time printed by .ci/run; cpu_s printed by the channel
       bench
     - yes
   * - F4
     - Offset bench, every seed: offset_mv held the MSB's capacitor mismatch
       and was not referred to the pixel.
     - low
     - Both arrays on code 8, the top plates read where the first decision
       falls, referred to the photodiode with the gain of a second run of the
       same mismatch draw. The first run of that bench found the select
       falling with the sampler, fixed in the drivers.
     - rows pixel_offset and core_offset; drivers_timing's sel_fall_gap row
       in ``make blocks``
     - yes
   * - F5
     - ff_hot at -40 C: swing_v cannot show a margin finer than a 50 mV
       step.
     - low
     - swing_fit_v, the swing at which the fitted transfer reaches 255,
       printed beside swing_v.
     - the channel bench at every point; tcltest cases of fit_swing
     - yes
   * - F6
     - This table said that the corner rows of R1 and R6 were pending, and
       benches/noise.sp declared parameters and repeated them as literals.
     - low
     - Statuses corrected; noise.sp uses interval and attenuation.
     - reading the files
     - yes
   * - F7
     - Every decision at tt: the comparator kicks both top plates by 46 to
       52 mV, common mode, with a differential residue under 0.2 mV.
     - low
     - None in the circuit. The model's comparator offset must come from a
       run whose inputs are driven through the arrays' capacitance.
     - the model's comparator characterisation and row model_agreement
     - yes; trials sample both arrays from a driven column and clock the
       comparator once each
   * - F8
     - A new user's first command: ``make ramp`` ended with make's Error 1
       and did not print the swings and codes.
     - medium
     - ``make ramp`` prints the ramp's swings and codes and exits 0 when the
       channel converts, whatever the rows of other benches say.
     - ``make ramp`` on a clean clone, with its exit status
     - yes
   * - C1
     - ff_hot, dark, reset sample: the held and the searched arrays match only
       if their top-plate attenuations match. Each femtofarad more on one top
       plate moves the dark level by about 0.75 mV (0.39 LSB), and equal
       switch charge in nerca_hold buys nothing, since the bottom plates end on
       the references after the top plate opens.
     - medium
     - nerca_hold and nerca_cdac carry the same 15 fF top-plate estimate, and
       the drawn samplers give TOPP and TOPN 0.778 fF each. The drawn
       comparator gives INP 5.59 fF and INN 4.74 fF of wiring (extracted),
       0.85 fF apart, which moves the dark level by about 0.3 LSB, inside the
       8-code pedestal. The model is to read a_P and a_N apart.
     - the model's characterisation of each top plate from the extracted
       netlist and row model_agreement
     - yes; with the arrays drawn, the characterisation measures each top
       plate's parasitic apart by a VREFN step with the other plate held
       (59.77 fF on TOPP and 59.08 fF on TOPN at tt, clean-clone run of
       4588faf), and array_match reads 0.000 LSB on the arrays alone
   * - C2
     - ss_cold, dark reset sample: COL switches drawn at 0.15 um would have
       0.05 to 0.12 V of overdrive.
     - medium
     - None needed. The COL switches of both arrays are 0.35 um long, and the
       plan's block table now says so.
     - benches/cdac_overdrive.sp in ``make blocks`` (238 mV at ss_cold) and
       ``make crossed`` (215 mV at fs, 1.62 V, -40 C, the least of seven
       crossed corners), schematic
     - yes
   * - C3
     - Every corner with the core extracted: a column-reset fault planted in
       the switch's schematic would not reach the channel's benches.
     - medium
     - Not a fault of this design. The planted fault rewires the switch's
       gate in spice/nerca_channel.spice, above the extracted cell.
     - the fault run of nerca.toml, which must fail follower_energy_ratio
     - yes
   * - C4
     - ss_cold, dark, cycles 7 to 14: the plan's level table put the
       comparator inputs at 0.88 V and up, but the transfer gives 0.83 V.
     - low
     - The comparator's bench already decides at 0.7 V common mode at every
       corner.
     - benches/comp_decision.sp at 0.7 V, 31 ns at ss_cold on the schematic
       and 37 ns on the extracted comparator, against 50 ns
     - yes
   * - C5
     - Every landing: the CI budget quoted the first cut, and the core's
       configuration with 30 seeds at two swings was estimated at 2.5
       CPU-minutes.
     - low
     - Each bench timed in a whole run. The core's configuration, with DRC,
       LVS, extraction, 60 offset runs and its layout fault, took 0.9
       CPU-minutes.
     - CPU and wall time printed by .ci/run
     - yes

The review of the changed plan did not check the leakage of the off
low-threshold switches onto the column at ff_hot, nor noise, the controller or
the flow. It found no fault in the order of the gate edges at the end of cycles
2 and 6, and did not check the select's 1 ns margins, which
benches/drivers_timing.sp measures (1.9 ns at the least, ff_hot, schematic).

Signed-off channel and motion-mode plan
---------------------------------------

The signed-off channel was rerun and read before the motion mode was planned
(G1 to G4), and the motion mode, the split controller and the drawing of the
arrays and drivers were reviewed by hand calculation from the specification
and the changed plan alone (M1 to M5). G2 and M2 were answered with the drawing
of the arrays and drivers.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - G1
     - tt, flow bench: the routed controller took 46.0 pJ a conversion
       against the analog channel's 11.7 pJ, so in the always-on use the
       follower's saving was spent again in clocking 40 flip-flops.
     - high
     - The controller is split into nerca_seq, one a sensor, and nerca_col,
       one a column. The sequencer gates the clock once for every column and
       sends each search bit a clock of its own, so the column has no clock
       pin and its search bits take 23 clock edges a conversion instead of
       72. The column gates only its comparator's clock and its code
       register's.
     - flow bench (routed netlist, tt_025C_1v80, clean-clone run of
       b643510): column_energy_pj 7.75 and column_motion_energy_pj 5.39,
       against design targets of 5 and 2.5 pJ (11.34 and 7.52 with four
       clock gates in the column)
     - yes; both targets missed, listed in signoff/pending
   * - G2
     - Every point, model bench: model_dnl reads the fine ramp's own
       resolution, because the model's group capacitances are unit counts
       times one measured unit, so no capacitor mismatch or wiring error can
       reach it.
     - medium
     - The characterisation measures each N group's weight, the dummy, the
       P array's pedestal group and both top-plate parasitics on the
       extracted arrays at each point, by stepping VREFN and VREFP and each N
       group alone, and the model takes those values. The arrays bench
       measures the drawn N array's group steps over 30 fixed-seed mismatch
       samples (the combined model set, 0.47% um for the MIM capacitor).
     - arrays bench of the core's configuration: array_dnl 0.097 LSB at
       most over 30 samples at tt (0.013 to 0.097), extracted arrays;
       model_dnl on measured weights 0.059 to 0.064 LSB; the 127-unit MSB, now cut from its
       track in the layout script, caught by model_dnl at 0.95 to 1 LSB
       (clean-clone run of 4588faf)
     - yes
   * - G3
     - Every point, channel bench: model_agreement read exactly its limit,
       1 LSB, at all seven points, with the dark step a code low in the model
       at tt, so a drift would first show as a failure.
     - low
     - The channel bench prints beside model_error_lsb the number of ramp
       steps at which the model and the transistors differ
       (model_steps_differing) and their mean signed difference
       (model_mean_difference_lsb). doc/design_notes.md gives the dark step's
       cause.
     - channel bench at every point; the clean-clone run of b643510 gave 2
       or 3 steps differing at each of the seven points and means of -0.13
       to +0.19 LSB, model against extracted core. The dark step came from
       an artifact of the characterisation and now reads 7 at tt
     - yes
   * - G4
     - Every landing: the sign-off took 90.1 CPU-minutes of the 120
       budgeted, and the motion bench and the extracted arrays both add to it.
     - medium
     - The motion bench is held to 15 CPU-minutes over its three corners, and
       a channel point on the extracted arrays is to be measured before they
       go into every row.
     - .ci/run prints its CPU and wall time; the motion bench prints cpu_s at
       each corner
     - yes
   * - G5
     - The ramp's light is off in both samples, and its last unsaturated
       step reads code 242, so linearity and model figures omit steady light.
     - low
     - Conditions stated in both documents.
     - channel bench, tt
     - yes
   * - M1
     - tt, motion bench with a constant photocurrent: the photodiode
       integrates 5 us after a conversion and 6 us after a motion conversion,
       so a conversion after a motion conversion reads about 20% more signal
       and every case would be scored as an error.
     - high
     - Each exposure is an integrated swing, and the bench sizes each
       photocurrent from its own window (controller::photocurrent). The README
       and the datasheet state that ref_code and the motion conversion must
       come from frames of equal period.
     - tests/controller.test (a window after a motion conversion is 5.5 us
       against 4.5 us); the motion bench's printed swings, equal within
       2.5 mV for each motion conversion and the full conversion after it
     - yes
   * - M2
     - Drawn N array, any corner: metal3 bottom-plate trunks under a metal4
       top plate laid over the whole grid add about 1 fF each, which puts the
       127 to 128 step about 1.5 LSB off.
     - high
     - The top plate is strapped on metal4 over each column of capacitors
       only, and the bottom-plate tracks run on metal3 in the channels
       between the columns, between VSS guard tracks and under a metal4 VSS
       shield, each track ending at its group's last unit.
     - extraction of both arrays: each group couples 0.385 fF a unit to TOP,
       every group within 0.008 fF of its share; array_dnl 0.097 LSB at most
       over 30 samples; array_match 0.000 LSB at the three corners, the two
       top plates extracting to the same capacitances
     - yes
   * - M3
     - Logic bench, th 4, ref_code 100, input 104.5 LSB: the planted up trial
       at ref + th reports a change inside the 1 LSB band where either answer
       is allowed, so the fault would never be caught.
     - medium
     - The logic bench judges exactly against the model's code for the same
       input. The 1 LSB band belongs to the transistor motion bench alone.
     - logic bench (ref_code 0, 1, 5, 100, 128, 240, 254 and 255, th 0, 1, 4
       and 15, inputs half an LSB either side of each threshold, a stretch
       that changes mode at every conversion); fault up_trial_at_ref_plus_th
       caught with 84 failures, and the case of this finding among them
     - yes
   * - M4
     - tt, a static motion conversion: cmp_clk, the trial step and the switch
       lines reach every column, about 0.9 pJ a column that a 256th of
       nerca_seq's energy does not count.
     - medium
     - The flow bench attributes every routed instance to the sequencer's or
       the column's side by hierarchy and by the nets that the flow's own
       cells share, loads each broadcast line with 255 more columns' 9 fF of
       pin and wire, and divides the sequencer's side by 256.
     - flow bench: 26 broadcast lines, the sequencer's side, and a column's
       share of it in both windows
     - yes
   * - M5
     - Every landing after the motion mode: a motion bench of 74 us a point
       costs about 12 CPU-minutes over three corners.
     - low
     - The bench's line is 15 CPU-minutes. The photocurrent scaling of M1
       adds no conversion.
     - the motion bench's cpu_s in the clean-clone run of b643510: 72.7,
       74.6 and 69.6 CPU-seconds at tt, ss_cold and ff_hot (extracted core),
       3.6 CPU-minutes in all; the whole run 37.1 CPU-minutes
     - yes

Changed plan: split controller clocking and drawn arrays
--------------------------------------------------------

The controller's shared clocks (eleven gated clocks from nerca_seq to every
column, no clock pin in nerca_col) change the plan's controller, so the plan as
built was reviewed again by one reviewer who had no part in it and got only the
specification and the changed plan (D1 to D8). The reviewer worked cases by
hand and did not check kit-dependent figures (switch overdrive, follower gain,
settling, comparator resolution, charge injection, leakage), the coupling of
the broadcast lines into the top plates, or the CI time.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - D1
     - A sensor of 256 columns at a pitch of 66.4 um, the load edge at the
       end of cycle 6: each broadcast line is about 17 mm long with 2.3 pF of
       wire, and load falls on the same clock edge at which the eight bit
       clocks rise to capture it (up_trial, down_trial and the trial and flag
       clocks alike). The far column keeps load only if its fall arrives later
       than the bit clocks' rise plus the hold time, and nothing bounds that
       skew. The flow times one sequencer with one column, whose lines are a
       few um long.
     - high
     - Open. Launch load, up_trial, down_trial, motion and th from the
       falling clock edge, and drive each gated clock through repeaters
       along the row, so that each step line settles 250 ns away from every
       gated edge.
     - a timing run of nerca_seq with 256 nerca_col at the drawn pitch, at
       the slow and fast corners with hold, and a SPICE run of one gated clock
       and one step line as 256 RC sections
     - no; listed in signoff/pending (sensor_broadcast_timing)
   * - D2
     - Motion conversion, up trial: the column takes ref_code + th + 1 at the
       edge that ends cycle 6, while the port's rule let ref_code change until
       that edge, so a frame memory built to the rule could put the previous
       pixel's code into the up trial.
     - medium
     - The rule now reads from the falling edge in cycle 6 to the end of cycle
       8, in the README and the datasheet, and ref_code changes only 10 to
       200 ns after a falling edge, as the flow's input delays assume.
     - tests/rtl/nerca_ctrl_tb.sv drives ref_code only from late in cycle 6
       to early in cycle 9 and unknown otherwise; the flow times ref_code from
       the falling edge
     - yes
   * - D3
     - Comparator inputs during the search run from about 0.62 V (ff_hot,
       dark) to 1.30 V (ss_cold, full scale), not the plan's 0.72 to 1.0 V,
       and an offset that moves with the common level becomes INL.
     - medium
     - None in the circuit. The characterisation places the comparator's
       threshold from trials near a dark and near a full-scale column at
       each point, through the arrays, and the model's threshold moves
       linearly with the common level between them.
     - the characterisation's two comparator trials at each channel point;
       row model_agreement at the seven points
     - yes
   * - D4
     - Motion bench: every full conversion is stored as ref_code, so each
       motion conversion after the first is judged against the previous
       exposure, and an order of +1 then +8 LSB leaves 1.7 LSB to the up
       threshold.
     - low
     - None needed. The bench runs +1, -1, +8 and -8 LSB in that order and
       prints each case's difference from ref_code.
     - motion bench: differences +1, -2, +8, -14 at tt, +1, -2, +7, -13 at
       ss_cold and +2, -2, +9, -17 at ff_hot, extracted core
     - yes
   * - D5
     - A frame difference shares one reset between its two conversions, so
       its kT/C is sqrt(6) x 0.41 = 1.0 mV rms, not 0.8 mV, and with the
       readout noise a pixel 1 LSB beyond a threshold is judged wrong about
       2% of the time in silicon.
     - low
     - The README's guide to choosing th uses the three-reset figure (1.06 mV
       at tt, 1.17 mV at ff_hot) and says that the 1 LSB band holds for the
       noiseless bench and about 1.5 LSB for a sensor.
     - reading the README's table against the noise bench's estimates
     - yes
   * - D6
     - Per-column logic energy: a 256th of the sequencer's side already holds
       one column's share of each broadcast net, so adding the nets' share
       again would count about 1 pJ twice.
     - low
     - None needed. The flow bench adds nerca_col's own cells to a 256th of
       the sequencer's side with the broadcast lines loaded by 256 columns,
       and counts each net once.
     - flow bench: column_energy_pj 7.75 (a 256th of the sequencer's side
       1.44 pJ, of which the bit clocks take 0.67)
     - yes
   * - D7
     - Drawn arrays: a metal3 stub from a unit's contact to its group's track
       would have to cross the metal3 VSS guard, a short, and metal4 holds
       the straps and shields.
     - low
     - None needed. Each unit drops to metal2 at its contact end and runs
       under the guard to its track, with the same shape for every unit.
     - DRC and LVS of nerca_cdac and nerca_hold; array_dnl 0.097 LSB at most
       over 30 samples
     - yes
   * - D8
     - The plan's trunk figure: 1 fF on a group moves its step by about 0.23
       LSB of a 4.4 fF unit, not 1.5 LSB, which leaves about 0.5 fF of
       non-proportional coupling a group beside unit mismatch.
     - low
     - The drawn arrays hold every group within 0.008 fF of its share of the
       coupling to TOP.
     - extraction of both arrays; array_dnl
     - yes
