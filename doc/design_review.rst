Design review of the plan
=========================

The plan was reviewed before design work started, and a second reading of the plan
and the specification added four more cases (S1 to S4). Each row gives the failing
case, how severe it is, what was changed, and the test or run that covers it with
what that run has shown so far. A row whose run has not been made says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 1
     - An exact 1 dB elliptic with edges at tan(0.2 pi) and tan(0.3 pi) puts its zeros 0.0011 from the
       specification's list, and no order-5 elliptic matches all nine roots better than 0.00097.
     - high
     - The synthesis fits ripple, passband edge and minimum attenuation within narrow bounds to the
       listed roots.
     - tests/test_synthesis.py holds every root within 0.001 and prints the error (run with make synthesis: error 0.000979 at the real pole, ripple 1.0178 dB, edge 0.20032 fs, 66.6 dB).
   * - 2
     - kT/C counted for one half only: with 3 pF integrating capacitors and states at 1.12 of the input,
       the total noise is near 490 uVrms against 400.
     - high
     - States scaled to 1.5 of the input and capacitors sized from the full differential kT/C sum at
       85 C, on a budget of 260 uVrms for kT/C and 260 uVrms for the OTA.
     - The synthesis prints the noise budget (make synthesis: 258.1 uVrms of kT/C against the 260 uVrms budget, C1 to C6 from 1.17 to 3.13 pF, 37.8 pF of MIM per side). The model bench estimates 471.1 to 521.5 uVrms at the four corners (``signoff sim signoff/reeve.toml model --samples 0 -j 4``), of which kT/C is 200.8 to 238.9 uVrms and the OTA's sampled noise 425.1 to 463.6 uVrms, so the noise row is missed and stands in signoff/pending (doc/model.rst, Noise).
   * - 3
     - A folded cascode slews each side with half its tail, so 330 uA in the core slews the heaviest
       phase for 58 to 71 ns and settles in 155 to 186 ns.
     - high
     - Tail 200 uA and folding sources of 220 uA each; the synthesis prints the chain from capacitors to
       power.
     - Rows ota_settle and power (signoff run on the schematic at the first landing: 105 to 115 ns over the four corners, and 44.84 to 65.25 ns in the clean-clone CI run with the CMFB refresh moved to the start of each phase, row 21; the OTA draws about 423 uA at tt. The power row needs filter_step, which runs outside CI because one run takes 130 to 146 minutes of one core; from benches/whole/reeve_whole.toml it gave 0.862 mW at tt, and the row stays pending while it is out of the signoff run).
   * - 4
     - Settling budgeted with typical capacitors, while the slow corners use cap high (11% more MIM).
     - high
     - Budget at ss_hot with cap high, target 145 ns.
     - Row ota_settle at ss_hot and ss_cold (signoff run on the schematic: 114.9 ns at ss_hot and 110.0 ns at ss_cold against 160 ns, with the table's heaviest phase of 5.24 pF per side).
   * - 5
     - Rounding every coefficient to whole units moves the worst stopband attenuation from 66.5 dB to
       38 to 48 dB, systematically.
     - high
     - Ratios within 0.1% with at most one fractional capacitor each; C6 chosen so that d times C6 is
       close to whole units.
     - tests/test_captable.py: the table's own response (make synthesis: 66.58 dB from 150 to 250 kHz, within 0.0002 dB at 20 and 90 kHz; 65.85 dB with cap high and 65.70 dB with cap low). Row stopband_yield is pending with
       the model.
   * - 6
     - A one-hot ring that cycles in reset starts as X in Icarus and can hold two or no hot bits after
       power-up.
     - high
     - Mod-11 counter that recovers from any state, two-flop release synchronizer, clear held for six samples
       after reset (row 16) with the OTA in unity feedback, CMFB clocks running throughout.
     - Rows logic_bench and logic_reset, and filter_step from a supply ramp (logic_bench: no failure and no unknown output, and the phase-swap fault gives 1008 failures; filter_step starts from a supply ramp at every corner of the signoff run, and in the clean-clone CI run the
       output common mode at its first strobe after the clear was 9.516, 6.737, 7.652 and 13.825 mV from vcm at tt,
       ss_cold, ss_hot and ff_cold, row startup_cm, at most 20).
   * - 7
     - In reset the feedback factor is 1 with a lighter load than any update phase, and the common-mode
       load in the gap is only the output parasitics.
     - medium
     - pm_deg is the worst of the reset configuration and the lightest update phase; cm_pm_deg the worst
       of the gap and phase 11.
     - Rows ota_pm and ota_cm_pm (signoff run on the schematic: pm_deg at least 73.4 degrees, worst at ss_cold, in the reset configuration after a direct clear switch replaced the three switches in series; cm_pm_deg at least 85.6 degrees, worst in the gap).
   * - 8
     - Standard-threshold transmission gates at vcm are nearly off at ss_cold and 1.62 V, and a loop
       bench without them misses about 15 degrees.
     - high
     - LVT switches sized from an on-resistance table at ss_cold; ota_loop holds the feedback and load
       switches.
     - make ron (sweeps/ron) and bench tgate_ron (signoff sim tgate_ron: 1463 ohm worst at ss_cold, 499 ohm at tt; the summing node carries 20 switch units per side, about 240 fF by the generator's estimate, after capacitors of one dump group came to share their top plate).
   * - 9
     - Positive coefficients add twice the OTA offset on each dump, so the gain from offset to output
       ranges from 0.3 to 13.5 over the choice of state signs.
     - medium
     - State signs chosen to minimize that gain, which the synthesis prints.
     - Synthesis report (make synthesis: 0.013 for the signs chosen, against 0.013 to 9.3 over all 32 sign patterns). The model gives -0.0126 for a known OTA offset (tests/test_model.py), and ook_model_mismatch holds 32 of 32 bits in each of 10 mismatch samples at tt (``signoff sim signoff/reeve.toml model --corner tt -j 6``), the OTA offsets of the samples from -0.77 to +0.86 mV.
   * - 10
     - An input edge close to the end of phase 6 gives up to 69 mV of error, and a one-sample shift
       138 mV, against the 5 mV row.
     - medium
     - The step starts at phase 8 of sample 2 after clear, and the model applies it at the same index.
     - Bench filter_step fails unless the step lies in the first quarter of phase 8 of sample 2
       (the check is in benches/filter_step/filter_step_post.py and its tests; the filter_step runs from benches/whole/reeve_whole.toml at the four corners passed it).
   * - 11
     - The OOK run alone could pass the CI aim.
     - medium
     - Measure the rate on a 5 us slice first, stop the OOK bench at its fourth decision, budget CI in
       core-minutes.
     - CPU rate and CI time in the README (the rate and the CI time are in the README; a 62.7 us filter_step run takes 130 to 146 minutes of one core, so filter_step and filter_ook run outside CI from benches/whole/reeve_whole.toml and their rows are pending).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - S1
     - Every deck uses the Yosys netlist of the sequencer, but the routed netlist can move a phase line by
       more than the 1 ns gap, so two integrating capacitors share charge while every timing row passes.
     - high
     - The delay cells carry keep attributes. The gap and lead are measured on the gate netlist by the
       bench seq_gap; the same measurement on the routed netlist with its parasitics belongs to
       logic_flow.
     - seq_gap on the Yosys netlist (signoff sim seq_gap on the gate netlist: gap 1.97 to 3.73 ns and lead at least 1.33 ns at tt, gap 3.39 to 6.60 ns at ss_cold; at ff_cold every second boundary loses its early line and the gap falls to -2.49 ns, which is open and listed). logic_flow is not built yet and is pending, with this
       check in its description.
   * - S2
     - outp and outn load the OTA in every phase, and no maximum pin load is stated: 5 pF per side adds
       about 45 ns to the heaviest phase.
     - high
     - The pin table states a maximum load of 0.1 pF per side, and every filter bench loads the pins
       with it.
     - benches/common/reeve_fixture.spice (the OTA benches load each output with the 0.1 pF and the slicer as well).
   * - S3
     - The threshold pins have no stated common mode, so a grounded thn turns the threshold pair off.
     - medium
     - The pin table gives thp and thn as vcm plus and minus half the threshold, with the common-mode
       range that the slicer tolerates.
     - slicer_decide drives both ends of that range (signoff sim slicer_decide at tt, ss_cold, ss_hot and ff_cold: no wrong decision at +-10 and +-50 mV around a 0.1 V threshold, with the threshold common mode at 0.75 V and at 1.05 V).
   * - S4
     - The stated alias range starts at 400 kHz, but interferers from 350 to 400 kHz fold to 100 to
       150 kHz, where the filter gives only 25 to 36 dB.
     - medium
     - The datasheet states the alias bands as 150 kHz either side of every multiple of 500 kHz, from
       350 kHz, with the prefilter attenuation each needs.
     - README alias table, printed by the synthesis (python -m reeve.alias: 25.0 dB at 380 kHz, so the prefilter must give 31.0 dB there).

Changes after the review
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - C1
     - The sequencer's first netlist had 482 cells and seven delay cells for every line, so the
       whole-circuit benches took hours in ngspice, whose netlist expansion grows much faster than the
       transistor count.
     - high
     - Lines decoded from a small state and gated by two shared enable windows, 242 cells. Lines that
       stay selected across a boundary (sh6, and the clear lines) now open in every gap and reclose onto
       a shorted or cleared capacitor.
     - make cpu-slice and the README's run times; seq_gap at three corners, with ff_cold open as above.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 12
     - The all-transistor deck needs about 1,445 time points and 27 s of one core for each simulated
       microsecond, so no filter_step or filter_ook run finished within an hour.
     - high
     - The sequencer is split into its phase state (rtl/reeve_phase_state.sv), which the whole-circuit
       benches run event-driven in d_cosim, and its timing half (reeve_sequencer_drive), which stays kit
       transistors. The clear is six samples instead of eight, set from the measured start-up. The tgate
       instances went from 332 to 294 by merging parallel copies, and the fixture uses KLU.
     - Not met in CI's hour. filter_step (62.7 us) from benches/whole/reeve_whole.toml
       (``signoff sim benches/whole/reeve_whole.toml filter_step --corner C -j 1``, the four corners and
       filter_ook at tt at once on one machine) took 136.5, 136.7, 129.7 and 146.0 minutes of one core at
       tt, ss_cold, ss_hot and ff_cold, against the aim of 30; the bridges force trtol 1 and the timing
       half holds 1,024 transistors (whole_cpu_time in signoff/pending).
   * - 13
     - An event-driven window has no gap under the kit's functional models.
     - high
     - Every cell that times the switches stays transistors in the whole-circuit benches: clock input,
       windows, line gates and drivers, CMFB clocks, strobe and data flops. filter_step and filter_ook
       print the least gap, largest gap, early lead and strobe lead of sample 4 at the switch gates.
     - The cell split in benches/common/reeve_sequencer_cosim.spice; in CI the rows startup_gap_min,
       startup_gap_max, startup_lead and startup_strobe_lead of signoff/reeve.toml, over the eleven
       boundaries of the first running sample before the first strobe (in the clean-clone CI run
       with the window's loaded delay cells, least gap 3.083, 5.676, 5.471 and 1.889 ns at tt, ss_cold, ss_hot
       and ff_cold); the rows step_gap_min, step_gap_max,
       step_lead, step_strobe_lead, ook_gap_min, ook_gap_max, ook_lead and ook_strobe_lead of
       benches/whole/reeve_whole.toml. The filter_step runs above met the rows at every corner: least gap 2.655, 4.250,
       4.064 and 1.826 ns, largest gap 3.284, 5.357, 4.966 and 2.379 ns, least early lead 2.356, 3.930,
       3.639 and 1.597 ns, strobe lead 0.331, 0.400, 0.494 and 0.242 ns at tt, ss_cold, ss_hot and
       ff_cold.
   * - 14
     - seq_gap at ff_cold gave a gap of -2.49 ns, lost the early lines at every second boundary and
       had no strobe after p11.
     - high
     - The window was redesigned: the phase state is clocked from en_late, a settle flop and a reopen
       chain of eight cells hold the windows shut until the state has settled, so the gap and the early
       lead are set by cell delays in one chain. The seq_gap deck runs with trtol 1, because with the
       default step control a master-slave latch of the kit settled in the wrong state within one time
       step (a three-flop deck at ff_cold lost 16 of 86 output transitions; doc/notes/logic_window_fast_corner.md).
     - seq_gap in CI at every corner, rows seq_gap_min, seq_gap_max, seq_lead and seq_strobe_lead; the
       clean-clone CI run with the window's loaded delay cells gave least gap 2.380, 4.361, 4.552 and 1.241 ns,
       largest gap 4.313, 7.792, 7.184 and 2.913 ns, least early lead 1.412, 3.291, 2.711 and 0.771 ns, strobe
       lead 0.270, 0.315, 0.428 and 0.178 ns at tt, ss_cold, ss_hot and ff_cold (with the delay chains: least gap
       1.951, 2.965, 3.152 and 1.190 ns).
   * - 15
     - Started from the supply ramp with the real switched-capacitor CMFB, the whole circuit settled its
       output common mode 20.87 mV below vcm at tt, because the OTA's current balance needs cmc about
       21 mV below vbn.
     - high
     - The fixed output sinks went from six units to four, so the balance needs cmc a few mV above vbn
       (doc/notes/cmfb_balance.md). The startup bench runs the whole-circuit fixture from the ramp to the
       first strobe after clear and holds the output common mode there with the own row startup_cm.
     - startup in CI at every corner. With the five-sample clear (``signoff sim signoff/reeve.toml startup --corner C -j 1``)
       startup_cm was 13.273, 14.678, 18.925 and 3.419 mV at tt, ss_cold, ss_hot and ff_cold; with the
       six-sample clear the clean-clone CI run gave 13.270, 14.679, 18.951 and 3.424 mV, within the 20 mV
       row. After the OTA's output-stage change, with the bias and CMFB extracted, the clean-clone CI run
       gave 4.099, 1.112, 1.198 and 12.598 mV.
   * - 16
     - The clear of eight samples was not set from any measurement, and the two samples of the first cut
       left the output common mode still falling when the clear ended.
     - medium
     - The clear lasts six samples after reset (CLEAR_SAMPLES in rtl/reeve_phase_state.sv), twice the
       slowest start-up measured: the output common mode within 5 mV of its final value 5.293 us after the
       supply reached 99% at ss_hot (doc/notes/clear_length.md).
     - startup prints the settling of the output common mode, vbn and vbp, instant and mean over a clock.
       In the clean-clone CI run with six samples the first strobe came at 16.637 to 16.638 us at every
       corner, the 87th clk edge, as the phase count gives, and the output common mode had settled 4.376 to
       5.293 us after the supply (4.119 to 4.383 us as a mean over a clock; doc/notes/clear_length.md).
   * - 17
     - The 0.4 V step drives x5 to 0.661 V and the OTA output jumps by up to 0.97 V between phases, while
       ota_settle stepped 0.6 V.
     - medium
     - The synthesis prints every level and the largest jump into each phase over the step, the
       full-scale sines and the OOK patterns. ota_settle steps 0.708 V into p8 and 0.969 V into the
       lighter p9, and judges the worse.
     - tests/test_levels.py holds the printed figures; ota_settle as above (p9 is the worse case at tt
       and ss_cold).
   * - 18
     - The bits of filter_ook started at phase 8, aligned to the filter clock, and the decision sample was
       chosen from that alignment.
     - medium
     - The bits start 0.4 of a clock into phase 8 of sample 1, an instant off the phase grid, and the
       decision sample is four samples after each bit's first, where the model's step response
       (reeve.ook.decision_delay) is nearest its final value.
     - tests/test_ook.py; filter_ook from benches/whole/reeve_whole.toml at tt (``signoff sim
       benches/whole/reeve_whole.toml filter_ook --corner tt -j 1``, the OTA before its output-stage
       change): bits_correct 4 of 4 in 133.8 minutes of one core. ook_transistor stays in
       signoff/pending because the bench is not in CI.
   * - 19
     - The block benches set cmc through a bench source at the balance point, which hid that the OTA's
       balance needs cmc about 21 mV below vbn, so the whole circuit sat 20.87 mV below vcm at tt.
     - medium
     - The source stays in ota_loop and ota_settle only, stated in each as an operating-point aid of a
       block bench; no whole-circuit deck sets a source on cmc. The fixed output sinks went from six
       units to four (doc/notes/cmfb_balance.md).
     - tests/test_netlist.py: cmc is driven by the CMFB's output pin alone in the filter netlist, and
       none of the fixture, startup, filter_step, filter_ook or design/reeve_top.spice names cmc.
   * - 20
     - captable.py and synthesis.py imported each other.
     - low
     - What both need (the order, sample rate, MIM parameters and units) is in reeve.common, which
       imports neither.
     - tests/test_imports.py reads the imports of every module of python/reeve and finds no cycle; reeve.common
       imports none of them.
   * - 21
     - The CMFB refresh onto the outputs at mid-phase kicks the settling tail by 24 mV at ss_hot, and the
       heaviest phase settles only at 115 ns.
     - high
     - The refresh moves to the start of each phase, and the second part of each phase sees no CMFB
       switching. seq_gap measured cm2 on the outputs until 13.3 ns after the rising clk at ss_cold with the
       loaded delay cells of the window, so ota_settle runs its CMFB clocks at the latest edges of every
       corner, cm2 from 2.5 to 13.5 ns.
     - ota_settle in the latest clean-clone CI run, with cm2 to 13.5 ns and the OTA's new output stage:
       57.18 ns at tt, 65.55 ns at ss_cold, 70.59 ns at ss_hot and 48.51 ns at ff_cold, within the 80 ns
       stretch row.
   * - 22
     - filter_step and filter_ook ran their transient twice and voided the first pass's power measure.
     - medium
     - One transient in .control, the power measure on saved vectors.
     - filter_step at every corner ran one transient and printed power_mw from saved
       vectors: 0.862, 0.714, 0.756 and 0.976 mW at tt, ss_cold, ss_hot and ff_cold, and with the OTA's new
       output stage and the window's loaded delay cells 0.815, 0.683, 0.721 and 0.915 mW.
   * - 23
     - In the whole-circuit deck the event-driven phase state counted more edges than clk gives, by an
       amount that depended on the corner: first strobe 11.365 us at ss_cold and after 13.5 us at tt,
       against 14.64 us by the RTL.
     - high
     - The adc_bridge into d_cosim has one threshold at half the supply, so it never sends x, which Icarus
       took as a second rising edge (doc/notes/whole_circuit_phase_count.md). The startup bench fails when
       its first strobe is more than a quarter clock from the phase count's instant.
     - A deck of the sequencer alone at tt and ss_cold: first strobe 10.456 us with two thresholds, 14.637
       and 14.638 us with one. The startup runs with the five-sample clear gave the first strobe at 14.637 to
       14.638 us at every corner, and filter_step, which places its step from the fixture's strobe
       instant, ran at every corner with the step where its post script expects it.
   * - 24
     - The first whole-circuit step response at tt sat about 9% above the ideal model, 39.9 mV at worst.
     - high
     - Capacitors of a dump group that sample in the same phase get a top plate of their own, joined to
       the group's plate on the dump line, and C6 is cleared with both plates to vcm instead of shorted.
     - A diagnostic deck at tt with PWL switch lines (not kept): 39.0 mV before, 1.1 mV after, the rest
       finite OTA gain; tests/test_netlist.py holds both changes. filter_step with the new network met step_agreement at every corner: 1.833, 1.668,
       3.097 and 2.461 mV at tt, ss_cold, ss_hot and ff_cold, within 5 mV, and 1.643, 1.399, 1.574 and
       2.136 mV with the OTA's new output stage and the window's loaded delay cells.

Corners, mismatch and the drawn core
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 25
     - The OTA gave 53.3 dB at ss_hot for outputs at vcm +- 0.3 V per side, because the folding sources
       and the PMOS cascodes share only 0.37 V at 1.25 V out and 1.62 V, and the gain row judged
       ss_cold alone.
     - high
     - Folding sources at half the current density, a 75 uA output branch, wider PMOS cascodes with
       vbcp resplit, long NMOS cascodes, and a poly zero resistor in series with each compensation
       capacitor for the clear configuration's margin (doc/notes/ota_gain_swing_hot.rst). ota_gain is
       judged at every corner over vcm +- 0.35 V per side.
     - ota_loop at every corner (``signoff sim signoff/reeve.toml ota_loop --corner C -j 1``, schematic):
       72.80, 69.92, 67.33 and 74.06 dB at tt, ss_cold, ss_hot and ff_cold, pm 69.40, 66.37, 70.48 and
       68.31 deg; ota_settle 57.13, 66.30, 72.01 and 47.84 ns, within the 80 ns stretch row.
   * - 26
     - The estimated wire load of 20 fF on each folding node was far below the drawn one.
     - medium
     - The estimates leave the schematics once the cells are drawn; the drawn core is judged on its
       extracted netlist (doc/layout.rst).
     - Extraction of reeve_ota: 395 fF on each folding node. ota_core on the extracted core (``signoff sim
       signoff/reeve_ota.toml ota_core --corner C -j 1``): 66.5, 63.1, 67.2 and 65.4 deg against 69.5,
       66.6, 70.7 and 68.4 on the schematic, all above 60 deg.
   * - 27
     - The extracted OTA holds each of its 920 fingers as a device, and with it the whole-circuit startup
       took 37.3 minutes of one core at tt instead of 24.8, and ota_settle about 14 minutes a corner.
     - medium
     - reeve.toml takes the bias and CMFB from their layouts and keeps the OTA's schematic, so that the
       startup and seq_gap runs still fit CI's hour; the extracted OTA is judged in
       signoff/reeve_ota.toml and by runs then recorded in signoff/pending. Superseded by the merged
       fingers (finding 28 of the next section), with which reeve.toml takes the OTA from its layout.
     - The runs of ota_loop and ota_settle on the extracted OTA, CMFB and bias met every row at every corner;
       startup on them at tt gave 4.327 mV and a least gap of 2.642 ns.
   * - 28
     - The offset budget of 50 mV at 3 sigma had never been measured.
     - medium
     - The offset bench measures the OTA and the slicer of one mismatch sample together and prints their
       sum at the output (doc/offset.rst).
     - The rows ota_offset, slicer_offset and offset_budget, 30 samples at tt, in the clean-clone CI run:
       OTA -1.94 to 1.83 mV, slicer -38.19 to 36.77 mV and the sum 30.58 mV at 3 sigma, against 50 mV.
   * - 29
     - Under mismatch the whole circuit's output common mode at the first strobe reached 21.3 mV from vcm
       in one of two samples at tt, against the 20 mV row, with the OTA before its output-stage change.
     - medium
     - The output-stage change moved the CMFB balance 8 to 9 mV down, and the bias mirrors grew with it
       (doc/notes/startup_cm_mismatch.md). The row startup_cm_mismatch of signoff/reeve.toml holds two fixed-seed
       samples of the startup bench.
     - Before the window's loaded delay cells, ``signoff sim benches/whole/reeve_whole.toml startup --corner tt --samples 2 -j 2``: 6.537 and
       5.797 mV, and 4.099 mV without mismatch. With them, the same command gave 6.409 and 5.356 mV,
       and the row runs in CI.
   * - 30
     - At ff, 85 C and 1.62 V, a crossing outside the sign-off corners, ota_settle does not settle: the
       output creeps out of the 0.1% band after about 100 ns, 440.52 ns in all.
     - medium
     - Not fixed. The off clear switch's LVT PMOS leaks about 4 nA into the summing node when the output
       stands 0.24 V below the supply (doc/notes/settle_leak_ff_hot.md); the crossing stays in
       signoff/pending.
     - ``make crossings`` (doc/crossings.rst), every other figure at every crossing met.
   * - 31
     - The window's delay chains drew 58% of the time points of a whole-circuit run: at trtol 1 every
       edge of each of the fifteen chain cells, twice a clock, took its own run of short steps, and the
       running part of filter_step at tt took 2,731 steps a microsecond.
     - high
     - Each chain is one kit delay cell into a MIM load and a kit buf_1 (design/reeve_delay.spice), sized
       from the chains' delays at the four corners (doc/sequencer.rst). An RC delay on the kit's xhigh poly
       was tried first and stopped the sequencer at tt and ff_cold (doc/notes/window_rc_delay.md).
     - seq_gap at every corner and at its two crossings, startup at every corner and under mismatch, and
       filter_step at tt (``signoff sim benches/whole/reeve_whole.toml filter_step --corner tt -j 1``):
       60.4 minutes of one core instead of 94.9, step_error_mv 1.643 and power 0.815 mW, and 61.2, 57.4
       and 65.4 minutes at ss_cold, ss_hot and ff_cold; filter_ook at tt 88.1 minutes instead of 133.8,
       4 bits of 4; startup at tt
       took 1,578 steps a microsecond over its first running sample instead of 2,742, and 840 s of one core
       instead of 1,488 s (doc/notes/whole_circuit_runtime.rst). Still over the aims of 30 and 45 minutes,
       so filter_step and filter_ook stay out of CI (whole_cpu_time in signoff/pending).

Review of the landings that drew the core
-----------------------------------------

These rows are the findings of the reviews held after the core was drawn, with their own
numbers, 25 to 32, which are not those of the section above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and what it showed
   * - 25
     - ota_settle preset each benched phase from zero to the whole jump, so phase 9 ended at 0.969 V
       differential with outn at 1.377 V at a 1.62 V supply, 0.185 V a side past the filter's range.
       At ff, 85 C and 1.62 V the bench's own off short and hold switches leaked about 4 nA, and the
       crossing read 440.52 ns.
     - high
     - Each benched phase runs between the start and end levels of its largest real jump from the
       synthesis (phase 8 from -0.361 to +0.347 V, phase 9 from -0.482 to +0.486 V), the generator
       refuses a level past the filter's largest, and the deck holds C5 at the largest level to read
       the drift of a held integrator. The note on settling at ff, 85 C and 1.62 V now puts the leak
       on the bench's short and hold switches, not on a clear switch that the bench does not hold.
     - ota_settle at every corner on the extracted OTA (``signoff sim signoff/reeve.toml ota_settle
       -j 2``): 42.16, 41.05, 51.01 and 35.15 ns at tt, ss_cold, ss_hot and ff_cold. ``make
       crossings``: 32.53 to 55.87 ns, 41.57 ns at ff_hot_1v62, where the held integrator drifts by
       0.0217 mV a microsecond (doc/crossings.rst).
   * - 26
     - Each folding source carried about 0.81 of the tail at every corner (192 against 236 uA at
       ss_hot), so a large jump cut the PMOS cascode off on the side that took the tail: its folding
       node fell by 546 to 908 mV in ota_settle and the output common mode moved by up to 47 mV
       before cm2 opened.
     - high
     - Each folding source carries 10 to 12% more than the whole tail at every corner: the branch
       went from 75 to 150 uA, the folding sources to half their former finger current, the input
       pair to 360/0.6 and the NMOS cascodes to 480/4 to hold the gain (note on the folding sources
       below the tail). ota_settle prints the lowest folding-node voltage, its largest fall and the
       output common mode as cm2 opens, held by the rows ota_fold_drop (200 mV) and ota_cm_cm2
       (20 mV); filter_step and filter_ook print the largest deviation of the output common mode from
       vcm at the strobes, held by step_cm_strobe and ook_cm_strobe (20 mV), each limit from the
       OTA's swing plan (doc/ota.rst, Common mode and folding nodes). The first runs on the new
       sizes showed the bench's own common mode 26 to 37 mV below vcm at the update edge; the deck's
       reset now starts at the operating point (note on the settling bench's common mode).
     - ota_settle and ota_loop at every corner, extracted (schematic in brackets): folding node
       falling by 81.8 to 107.3 mV (80.1 to 113.9), common mode at cm2 4.30 to 10.37 mV from vcm
       (0.63 to 3.74), ota_gain 67.30 dB at ss_hot (67.21), ota_pm 67.37 degrees at ss_cold (72.56),
       ota_settle 51.01 ns at ss_hot (51.19). Power at tt from filter_step on the extracted OTA (``signoff sim benches/whole/reeve_whole.toml
       filter_step --corner tt -j 1``): 1.092 mW against 1.2 mW, up from 0.815 mW.
   * - 27
     - offset_budget summed the magnitudes of the OTA and slicer offsets sample by sample and took
       mean plus 3 sigma of that sum (30.73 mV), about 2.6 sigma of the real output offset, at tt
       only.
     - medium
     - The offset deck prints the signed sum of each sample, the slicer offset less the OTA offset
       times its gain to the output (the sign taken from the unity-feedback offset's effect on the
       filter output), and the row judges mean plus and minus 3 sigma at tt, ss_cold and ff_cold.
     - ``signoff sim signoff/reeve.toml offset -j 1`` on the extracted OTA: -31.40 to 33.43 mV at tt,
       -37.13 to 40.37 mV at ss_cold and -34.05 to 36.46 mV at ff_cold, within 50 mV; on the schematics
       -33.54 to 30.74, -48.09 to 46.32 and -34.49 to 32.34 mV (doc/offset.rst).
   * - 28
     - Magic extracted the OTA finger by finger (920 devices), which made ota_settle about 14 minutes
       a corner, so signoff/reeve.toml kept the OTA's schematic and the binding OTA rows were judged
       on its extraction only outside CI.
     - high
     - ``make layout`` extracts each drawn cell through signoff and merges exactly parallel fingers
       into one kit device with w the sum, nf the count and the summed junction areas, never with m
       (python/reeve/fingers.py, doc/layout.rst, Merged fingers). reeve_ota and reeve_bias take the
       merged netlists as their ``extracted`` keys in signoff/reeve.toml and the crossings; the CMFB,
       which has no parallel fingers, takes signoff's own extraction, so that its planted fault stays
       simulated. layout_ota_key left signoff/pending. The schematics carried no estimated wire loads
       of the OTA any more, so none was left to drop.
     - ota_settle at tt on the previous sizes: 56.742 ns merged, 56.734 ns finger by finger and
       56.934 ns on the schematic, in 99.8 s, 1,140.5 s and 92.1 s of CPU time. On the new sizes the
       OTA's 2,202 fingers merge into 26 devices, and every bench of the configuration runs on the
       extracted OTA, CMFB and bias (README, Results).
   * - 29
     - filter_step compared 24 strobed samples counted from the first strobe after the clear, and the
       step reached the model only at the fourth, so 21 samples of response were judged.
     - medium
     - filter_step judges 24 samples from the first one that the step reaches, and prints the error
       before the step apart.
     - filter_step in the signoff run at every corner (clean-clone CI run): step_error_mv 1.296, 0.876,
       1.203 and 1.577 mV at tt, ss_cold, ss_hot and ff_cold over the 24 samples from the first that the
       step reaches, against the model at the same corner, and before_step_error_mv 0.060 to 0.142 mV.
   * - 30
     - filter_step and filter_ook stand outside CI (60 and 88 minutes of one core at tt), so
       step_agreement, power and ook_transistor are pending while the specification asks the whole
       circuit to do its job at every corner in CI.
     - high
     - Both benches are in signoff/reeve.toml, filter_step at every corner and filter_ook at tt, with the
       in-run gap and common-mode rows; benches/whole/reeve_whole.toml is gone and ``make demo`` runs
       filter_ook from the signoff configuration. The sequencer's kit cells are simulated with their
       parallel fingers merged as kit devices with ``m`` and the kit's ``mult`` (928 transistors of the
       timing half as 572 devices, delays within 0.01%). startup_cm and the start-up gap rows read
       filter_step's first strobe and first running sample at every corner, and startup keeps its two
       mismatch samples at tt. A CMFB preset in reset was built and not kept, as the bias, not the CMFB,
       set the start-up. Start-up devices in the bias were built and would let six samples, not five,
       cover the start-up twice; they are not in the design yet (note: Start-up of the bias), and the
       clear stays at six samples (clear_length in signoff/pending).
     - README, Run times: filter_step 42.5 to 47.9 and filter_ook 54.0 minutes a run in the clean-clone
       CI run, over the aims of 30 and 45 (whole_cpu_time stays in signoff/pending); the CI run took
       65.9 minutes on eight cores and 361.6 core-minutes.
   * - 31
     - The summing node carries about 0.72 pF a side against the plan's 0.33 pF, mostly the OTA's
       input capacitance, and the folding sources and sinks outweigh the input pair's noise about 2.6
       to 1 by their gm; neither figure enters any row yet.
     - medium
     - The behavioural model takes the summing-node capacitance and the OTA's noise in each phase
       from block benches at its corner (doc/model.rst). Both figures moved with the 360/0.6 input
       pair and the doubled folding branch: the summing node carries 1.62 to 1.82 pF a side, 1.23 to
       1.30 pF of it the OTA's input, and the sinks and sources give 1.7 to 1.8 times the input
       pair's noise power at 10 MHz (11.5 nV per root hertz at tt, 13.9 at ss_hot, phase 8). The
       noise row is missed at every corner and stays pending with its figures.
     - The model bench (``signoff sim signoff/reeve.toml model --samples 0 -j 4``): noise 471.1 to
       521.5 uVrms against 400; filter_step at tt against the model at tt, 1.297 mV (2.373 mV against
       the ideal model of the capacitor table).
   * - 32
     - Voltage injection read the clear configuration's margin 15 to 22 degrees high (45.8 degrees at ss_cold).
     - high
     - Double injection in both loop benches; 3.2 pF with 0.74 kohm; four-unit clear switch.
     - ota_pm at least 66.2, core_pm 67.1 degrees.
