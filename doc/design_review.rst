Design review
=============

The plan was reviewed before design work started, by hand calculation and
without simulation. Every finding below was fixed in the plan, and no limit of
the specification was eased. The last two columns name the test or run that
covers each finding and say whether it exists in the project yet.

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
     - yes; the corner rows run and are pending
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
     - no; the model comes later and is listed in signoff/pending
   * - R6
     - ss_cold, cycles 2 and 6 near dark: a near-minimum select device limits
       the column like a second follower, compressing dark steps by 1.4 to
       3 LSB.
     - medium
     - MSEL sized like MSF, 2/0.5 um.
     - row linearity_corners at ss_cold
     - yes; pending
   * - R7
     - Every landing: the extracted-core rows had no locked home, or the ramp
       ran twice, leaving CI no margin.
     - medium
     - The drawn cells get layout keys in nerca.toml; nerca_core.toml (kind
       analog) holds DRC, LVS, extraction and one short row on the core.
     - CI wall time printed by .ci/run (21 minutes on 8 cores for the first
       cut on the schematic)
     - partly; the core is not drawn yet
   * - R8
     - tt at -40 C and the other at-temperature points of model_agreement:
       the channel run had no block runs of its own point.
     - medium
     - One characterisation script called by the channel and the model
       benches.
     - row model_agreement at all six points
     - no; pending
   * - R9
     - tt: no bench printed the controller's energy from its gate-level
       netlist.
     - medium
     - The flow bench prints controller_energy_pj from report_power on the
       routed netlist.
     - the flow bench's printed figure
     - no; pending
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
