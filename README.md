# REEVE

REEVE is the baseband channel filter and data slicer of a wake-up receiver on SKY130. It is a fifth-order
elliptic low-pass switched-capacitor filter with a 100 kHz passband at 500 kS/s, followed by a StrongARM slicer.
One fully differential folded-cascode OTA computes all five states and the output, one per phase, over eleven
phases of one 5.5 MHz clock period each. The filter is a multiplexed delta-domain state-space realization whose
states are the currents and voltages of a doubly terminated LC ladder (Roberts, Snelgrove and Sedra,
"Switched-Capacitor Realization of Nth-Order Transfer Function Using a Single Multiplexed Op-Amp", Sections II-A
and III).

```
          +---------------------------- reeve_top ---------------------------------+
 inp/inn ->| input caps Cb, Cd --+                                                   |
          |                     v                                                   |
          |  state caps Ca, Cc -> summing node -> reeve_ota -> outp/outn ------+---->| outp/outn
          |       ^    integrating caps C1..C6 (feedback, one per phase)      |     |
          |       +------------------ sampled back in update phases <---------+     |
          |  reeve_cmfb (switched-capacitor common-mode feedback)             |     |
          |  reeve_bias (iref 10 uA) -> OTA and slicer biases                 |     |
          |  reeve_slicer (thp/thn) <-----------------------------------------+     |
          |  reeve_sequencer (clk 5.5 MHz, rst_n) -> 76 phase lines, strobe, data   |-> data, strobe
          +-------------------------------------------------------------------------+
```

## Getting started

Two commands do all the set-up on a fresh machine of this project's kind (Debian with the SKY130 kit, ngspice,
Yosys, Verilator, Icarus and the `signoff` command installed):

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the sequencer netlists from RTL, and runs the typical-corner OOK demonstration through the whole transistor circuit (filter_ook; more than three hours of one core, see Whole circuit) |
| `make test` | the same build, then the pytest suite and `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the OTA core (reeve_tgate, reeve_bias, reeve_cmfb, reeve_ota) from the schematics into build/layout, extracts each drawn cell with `signoff extract` and merges its exactly parallel fingers into build/layout/CELL.spice (part of the build) |
| `make crossings` | the block benches at eight crossings outside CI (doc/crossings.rst) |

CI runs `bash .ci/run`, which installs what it uses and calls `make test`.

`signoff` is the project's sign-off tool, and the project needs it installed. It judges the benches, the model and
the layouts against the specification's rows, and only its last line `SIGNOFF PASS` means signed off. While the
specification is not met in full, its last line is `SIGNOFF OPEN`, and every open item stands in signoff/pending
with its reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | in | 5.5 MHz master clock |
| rst_n | in | reset, low clears the states |
| inp, inn | in | input, 0.4 V peak differential full scale, common mode vcm +- 0.1 V |
| vcm | in | 0.9 V common-mode reference, independent of vdd |
| iref | in | 10 uA reference current into the IP, from a source to vdd |
| thp, thn | in | slicer threshold V(thp) - V(thn); thp = vcm + Vth/2 and thn = vcm - Vth/2, common mode from 0.75 to 1.05 V |
| outp, outn | out | filter output, valid during phase 11; at most 0.1 pF of load per side |
| data, strobe | out | sliced sample at 500 kS/s and its one-clock marker |

The output pins are wired to the OTA, so whatever loads them also loads every update phase. The settling budget
and every filter bench include the 0.1 pF per side allowed here.

## Results

Every figure below is from the clean-clone run of `.ci/run` (`signoff run signoff/reeve.toml`) at the corners
named, unless a row says otherwise. The OTA, CMFB and bias are simulated from their extracted layouts, the OTA
and bias with their parallel fingers merged, and the switches and slicer from their schematics (Drawn OTA core).
Each OTA and offset row gives in brackets the same bench on the OTA's, CMFB's and bias's schematics
(`signoff sim signoff/reeve.toml BENCH --schematic`). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
cap and res high), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C, cap and res low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ota_settle | at most 160 ns | 42.16 (42.49) | 41.05 (42.59) | 51.01 (51.19) | 35.15 (35.31) | ota_settle |
| ota_settle_stretch | at most 80 ns | 42.16 (42.49) | 41.05 (42.59) | 51.01 (51.19) | 35.15 (35.31) | ota_settle |
| ota_pm | at least 60 deg | 69.89 (75.04) | 67.37 (72.56) | 70.25 (75.48) | 69.57 (74.72) | ota_loop |
| ota_cm_pm | at least 45 deg | 73.05 (73.37) | 73.10 (73.98) | 71.85 (72.69) | 75.26 (74.80) | ota_loop |
| ota_cm_shift (own) | at most 20 mV | 2.31 (2.89) | 0.52 (0.23) | 0.63 (0.66) | 2.08 (4.49) | ota_settle |
| ota_cm_cm2 (own) | at most 20 mV | 6.76 (3.74) | 4.46 (0.82) | 4.30 (1.18) | 10.37 (0.63) | ota_settle |
| ota_fold_drop (own) | at most 200 mV | 92.5 (93.8) | 91.2 (94.2) | 107.3 (113.9) | 81.8 (80.1) | ota_settle |
| ota_gain (own) | at least 66 dB over vcm +- 0.35 V per side | 72.15 (72.26) | 69.84 (69.91) | 67.30 (67.21) | 73.48 (73.58) | ota_loop |
| step_agreement | at most 5 mV | 1.297 | 1.399 | 1.574 | 2.136 | filter_step, out of CI (pending; see Whole circuit); tt on the extracted OTA against the model with the block parameters of tt (2.373 against the ideal model of the capacitor table), the other corners on the OTA's schematic before the folding sources carried more than the tail and against the ideal model |
| power | at most 1.2 mW at tt | 1.092 | 0.683 | 0.721 | 0.915 | filter_step, out of CI (pending); tt as step_agreement, the other corners before the change |
| ook_transistor | 4 bits at tt | 4 | | | | filter_ook, out of CI (pending) |
| startup_cm (own) | at most 20 mV | 11.116 | 6.611 | 8.550 | 15.805 | startup |
| startup_cm_mismatch (own) | at most 20 mV, each of 2 samples | 5.848, 3.377 | | | | startup, at tt |
| startup_gap_min (own) | at least 1 ns | 3.085 | 5.685 | 5.480 | 1.888 | startup, whole circuit |
| startup_gap_max (own) | at most 8 ns | 3.715 | 6.736 | 6.366 | 2.432 | startup |
| startup_lead (own) | at least 0.5 ns | 2.326 | 4.997 | 3.880 | 1.595 | startup |
| startup_strobe_lead (own) | at least 0 ns | 0.330 | 0.400 | 0.497 | 0.240 | startup |
| seq_gap_min (own) | at least 1 ns | 2.380 | 4.361 | 4.552 | 1.241 | seq_gap |
| seq_gap_max (own) | at most 8 ns | 4.313 | 7.792 | 7.184 | 2.913 | seq_gap |
| seq_lead (own) | at least 0.5 ns | 1.412 | 3.291 | 2.711 | 0.771 | seq_gap |
| seq_strobe_lead (own) | at least 0 ns | 0.270 | 0.315 | 0.428 | 0.178 | seq_gap |
| ota_offset (own) | within +-10 mV, 3 sigma of 30 samples | -1.49 to 1.44 (-1.29 to 1.24) | | | | offset, at tt |
| slicer_offset (own) | within +-45 mV, 3 sigma of 30 samples | -31.40 to 33.44 (-33.54 to 30.74) | | | | offset, at tt |
| offset_budget (own) | within +-50 mV, signed sum of each sample, 3 sigma of 30 samples | -31.40 to 33.43 (-33.54 to 30.74) | -37.13 to 40.37 (-48.09 to 46.32) | | -34.05 to 36.46 (-34.49 to 32.34) | offset, not run at ss_hot |
| gain_20k | within +-0.6 dB of the synthesized response | -0.017 | -0.018 | -0.017 | -0.022 | model: the behavioural model with the corner's block parameters |
| gain_90k | within +-0.6 dB of the synthesized response | -0.015 | -0.043 | -0.039 | -0.015 | model |
| stopband_yield | at least 95% of 200 draws with 56 dB from 150 to 250 kHz | 100 (worst draw 63.68 dB) | 100 (64.96) | 100 (65.04) | 100 (62.82) | model |
| thd | at most -60 dBc, 0.8 Vpp differential at 20 kHz | -105.9 | -101.0 | -95.9 | -111.0 | model |
| noise | at most 400 uVrms, 0 to 250 kHz | 490.3 | 471.1 | 521.5 | 485.2 | model, an estimate from .noise and kT/C; missed at every corner (pending) |
| ook_model | 32 bits | 32 | 32 | 32 | 32 | model |
| ook_model_mismatch | 32 bits in each of 10 samples | 32 in each | | | | model, at tt |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | logic_bench |

The offset bench measures the OTA and the slicer of one mismatch sample together (doc/offset.rst). The
specification budgets only their sum at the output, 50 mV at 3 sigma, and the split of 10 mV at the OTA's input and
45 mV at the slicer is ours. offset_budget is the signed sum of each sample, the slicer offset less the OTA offset
times its gain of 0.013 to the output, judged at 3 sigma about its mean. startup_cm under mismatch is the row startup_cm_mismatch, two fixed-seed samples of
the startup bench at tt.

The seven model rows come from the behavioural model (doc/model.rst), which the model bench feeds at each corner
with the block benches it runs there on the extracted OTA, CMFB and bias: the OTA's static transfer, the settling
residual of the heaviest and lightest update phases, the summing-node capacitance, the switch charge of three
classes, the OTA's noise in each phase and the OTA and slicer offsets. The figures above are from
`signoff sim signoff/reeve.toml model --samples 0 -j 4` and, for ook_model_mismatch, `signoff sim
signoff/reeve.toml model --corner tt -j 6` (10 mismatch samples, each with its own capacitor draw). The noise row is
missed at every corner: kT/C is 200.8 to 238.9 uVrms and the OTA's sampled noise 425.1 to 463.6 uVrms, because
the OTA's input pair puts 1.27 pF on each summing node (1.62 to 1.82 pF with the switch units and wires, against
the 0.33 pF of the plan) and so raises every phase's noise gain; it stands in signoff/pending with its figures.
The planted fault cascode_bias_starved (the PMOS cascode gate's diode drawn at six times its length) takes the
thd row to -53.2 dBc at ss_hot. The logic flow rows (logic_setup, logic_hold, logic_route) are not built yet and
stand in signoff/pending.

Block figures from `signoff sim signoff/reeve.toml BENCH --corner C`, schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| switch unit worst on-resistance, ohm | 499 | 1463 | | 282 | tgate_ron |
| slicer wrong decisions at +-10 and +-50 mV, threshold common mode 0.75 and 1.05 V | 0 | 0 | 0 | 0 | slicer_decide |
| slicer strobe to q, ns | 5.06 | 5.88 | 5.72 | 4.57 | slicer_decide |

Synthesis figures from `make synthesis`: root error 0.000979 against 0.001, kT/C noise 258.1 uVrms at 85 C,
37.8 pF of MIM per side, the capacitor table's own stopband 66.58 dB from 150 to 250 kHz, and an offset gain of
0.013 from OTA offset to the output.

## Drawn OTA core

`layout/reeve_layout.py` draws reeve_tgate, reeve_bias, reeve_cmfb and reeve_ota on the kit's layers, taking every
width, length and finger count from the schematics (doc/layout.rst), with a common-centroid input pair,
interdigitated folding sources and mirrors, dummies at the ends and mirrored halves. `signoff/reeve_ota.toml`
judges them: `signoff run signoff/reeve_ota.toml -j 2` gave SIGNOFF PASS (drc, lvs, pex, the core_pm row and the
misplaced-via fault, 288 s of CPU).

| Cell | Area | Wiring capacitance | Transistors drawn |
|---|---|---|---|
| reeve_tgate | 184 um2 | 23.4 fF | 2 |
| reeve_bias | 2,335 um2 | 302.2 fF | 75 and 18 dummies |
| reeve_cmfb | 1,644 um2 | 214.1 fF | 16 |
| reeve_ota | 34,183 um2 (132.8 x 257.4 um) | 6,085 fF | 2,098 and 104 dummies |

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| core_pm, extracted (at least 60 deg) | 69.7 | 66.5 | 69.8 | 69.4 | `signoff sim signoff/reeve_ota.toml ota_core -j 1` |
| core_pm, schematic | 74.9 | 72.4 | 75.4 | 74.7 | same, `--schematic` |

Magic extracts every drawn finger as a transistor. `make layout` extracts each drawn cell with `signoff extract`
and merges the fingers that are exactly parallel (same model, gate, body, diffusion nets, finger width and length)
into one kit device with w the sum, nf the count and the summed junction areas, as the schematics write them, never
with m, which would sample each copy with one finger's mismatch (doc/layout.rst, Merged fingers). The OTA's 2,202
fingers become 26 devices and the bias's 93 become 28, and signoff/reeve.toml and the crossings take both as their
`extracted` netlists, so that every bench of the sign-off simulates the drawn OTA, CMFB and bias. The CMFB has no
parallel fingers and is simulated from signoff's own extraction. reeve_tgate keeps its schematic because the network
uses it in several widths (`units=N`).

## Run times

The settling figures above come from `signoff sim signoff/reeve.toml ota_settle --corner C` with the CMFB
clocks at the sequencer's latest edges (cm2 from 2.5 to 13.5 ns after the rising clk, as seq_gap measured them at
ss_cold), with each benched phase run between the start and end levels of its largest real jump (phase 8 from
-0.361 to +0.347 V and phase 9 from -0.482 to +0.486 V, printed by `make synthesis`).

| Block bench | CPU time for the four corners | Run |
|---|---|---|
| ota_settle, extracted | 571 s | `/usr/bin/time signoff sim signoff/reeve.toml ota_settle -j 2` |
| ota_settle, schematic | 478 s | same, `--schematic -j 1` |
| ota_settle and ota_loop, extracted | 590 s | `signoff sim signoff/reeve.toml ota_settle ota_loop -j 2`, before the deck's reset change |
| ota_settle and ota_loop, schematic | 466 s | same, `--schematic -j 1` |
| offset, extracted (30 samples at each of tt, ss_cold and ff_cold) | 802 s | `signoff sim signoff/reeve.toml offset -j 1` |
| model, extracted (four corners) | 336 s, 77 to 96 s a corner: settling 36 to 46 s, noise 13 to 14 s, offsets 8 to 10 s, transfer, summing node and switch charge 3 to 5 s each, the model's rows about 10 s | `/usr/bin/time signoff sim signoff/reeve.toml model --samples 0 -j 4`, 98 s of wall time |
| model, 10 mismatch samples and the nominal run at tt | 948 s | `/usr/bin/time signoff sim signoff/reeve.toml model --corner tt -j 6`, 177 s of wall time |
| ota_core, extracted | 249 s | `signoff sim signoff/reeve_ota.toml ota_core -j 1` |
| make crossings (32 runs) | 1,342 s | `make crossings`, and 1,104 s for the 8 ota_settle runs after the reset change |

Each is user and system time of the whole command from `/usr/bin/time`, beside other simulations.

### Whole circuit

The whole-circuit benches run every analog block as kit transistors (bias, OTA, CMFB, the 294 switch pairs
of the network, the slicer), with the sequencer split in two. Its timing half,
`build/rtl/reeve_sequencer_drive.spice` (173 cells, 928 transistors), holds every cell that times the
switches: the clock input, the enable windows with their two loaded delay cells, the line gates and drivers,
the CMFB clock lines and the strobe and data flops. Only its phase state and decode (`rtl/reeve_phase_state.sv`)
run event-driven, in Icarus through d_cosim, clocked from the transistor state clock
(`benches/common/reeve_sequencer_cosim.spice`). Each whole run starts from the supply ramp, with the real
switched-capacitor CMFB and no bench source on cmc. startup runs in CI at every corner, and with two mismatch
samples at tt, and prints the least gap, largest gap, early lead and strobe lead at the switch gates over the
eleven boundaries of the first running sample, held by its own rows. filter_step and filter_ook take longer
than CI's hour of wall time, so they run from `benches/whole/reeve_whole.toml` (`make filter-step`,
`make demo`), with their rows and the in-run gap rows there, and step_agreement, power and ook_transistor
stand in signoff/pending.

These runs are slow. The XSPICE bridges make ngspice lower its truncation-error tolerance from 7 to 1 for the
whole circuit, which the transistor flops need anyway, and every one of the 928 timing transistors and about
710 analog ones is evaluated at each of some 290 time points a clock. The window's delay chains drew 58% of
those points until each became one loaded delay cell (doc/notes/whole_circuit_runtime.rst). KLU took 180 s
where Sparse 1.3 took 241 s over the first 3 us of the startup deck at tt, so the fixture uses KLU.

| Bench | Simulated | CPU time, one core | Figures | Run |
|---|---|---|---|---|
| filter_step, tt | 68.7 us | 57.2 min | step_error_mv 2.373 (24 samples from the first that the step reaches), power_mw 1.092, cm_strobe_mv 11.116; least gap 3.085 ns, largest 3.718 ns, early lead 2.323 ns, strobe lead 0.330 ns | `signoff sim benches/whole/reeve_whole.toml filter_step --corner tt -j 1` |
| filter_step, ss_cold, before the change | 62.7 us | 61.2 min | step_error_mv 1.399, power_mw 0.683; least gap 5.663 ns, largest 6.744 ns, early lead 4.993 ns, strobe lead 0.401 ns | same, `--corner ss_cold` |
| filter_step, ss_hot, before the change | 62.7 us | 57.4 min | step_error_mv 1.574, power_mw 0.721; least gap 5.466 ns, largest 6.360 ns, early lead 3.881 ns, strobe lead 0.493 ns | same, `--corner ss_hot` |
| filter_step, ff_cold, before the change | 62.7 us | 65.4 min | step_error_mv 2.136, power_mw 0.915; least gap 1.884 ns, largest 2.429 ns, early lead 1.600 ns, strobe lead 0.240 ns | same, `--corner ff_cold` |
| filter_ook, tt | 89.2 us | 73.4 min | bits_correct 4 of 4, cm_strobe_mv 11.116; least gap 3.074 ns, largest 3.719 ns, early lead 2.325 ns, strobe lead 0.330 ns | `signoff sim benches/whole/reeve_whole.toml filter_ook --corner tt -j 1` |
| startup, tt, before the change | 16.75 us | 14.0 min | startup_cm_mv 3.849, gap_min_ns 3.083, gap_max_ns 3.715, lead_min_ns 2.326, strobe_lead_ns 0.331 | `signoff sim signoff/reeve.toml startup --corner tt -j 1` |
| startup, ss_cold, before the change | 16.75 us | 15.5 min | startup_cm_mv 1.005, gap_min_ns 5.676, gap_max_ns 6.736, lead_min_ns 4.983, strobe_lead_ns 0.400 | same, `--corner ss_cold` |
| startup, ss_hot, before the change | 16.75 us | 15.4 min | startup_cm_mv 1.789, gap_min_ns 5.471, gap_max_ns 6.366, lead_min_ns 3.896, strobe_lead_ns 0.498 | same, `--corner ss_hot` |
| startup, ff_cold, before the change | 16.75 us | 15.9 min | startup_cm_mv 12.545, gap_min_ns 1.889, gap_max_ns 2.433, lead_min_ns 1.591, strobe_lead_ns 0.240 | same, `--corner ff_cold` |
| startup, tt, two mismatch samples, before the change | 16.75 us each | 43.9 min for the three runs | startup_cm_mv 6.409 and 5.356, and 3.849 without mismatch | `signoff sim benches/whole/reeve_whole.toml startup --corner tt --samples 2 -j 3` |

The rows marked before the change ran on the OTA's schematic with the folding sources below the tail, and
filter_step then judged 21 samples of response. The startup rows are from the same OTA; the CI run below gives
startup on the extracted OTA at every corner. All these ran with the window's loaded delay cells, five to twelve
simulations sharing the eight cores. Before
them, with the delay chains, filter_step took 94.9 minutes of one core at tt (step_error_mv 1.739, power 0.806 mW)
and 129.7 to 146.0 minutes at the four corners on the OTA before its output-stage change, filter_ook 133.8
minutes, and startup 24.8 minutes at tt. filter_step is still over its aim of 30 minutes of one core by two
times, and filter_ook over its aim of 45 minutes, so neither fits CI's hour of wall time; whole_cpu_time in
signoff/pending keeps that open.

The CI figures below are wall times from the run's own files (each run's deck to its last log), in the
clean-clone run of the commit that put the extracted OTA into every bench, and for the model bench in the
clean-clone run of the commit that added it, each with the machine to itself, so up to eight simulations shared
the eight cores.

| Bench in CI | Time a corner |
|---|---|
| ota_settle (two phases, extracted OTA) | 2.1 to 2.4 min |
| ota_loop | 0.2 min |
| offset (30 mismatch samples at each of tt, ss_cold and ff_cold) | 3.6 min for the 90, 8 to 11 s each |
| seq_gap (16.42 us, through the six-sample clear) | 11.1 to 12.2 min; 13.4 min of CPU at tt beside five other runs in an earlier CI run (`/usr/bin/time`), with the same sequencer and line loads |
| startup (16.75 us, to the first strobe after the six-sample clear) | 11.2 to 13.0 min, and 11.2 min for each of the two mismatch samples; 14.0 min of CPU at tt on the OTA's schematic before the change (Whole circuit) |
| model (four corners and ten mismatch samples at tt) | 74 to 84 s |
| logic_bench | under 1 minute |
| signoff/reeve_ota.toml (drc, lvs, pex, core_pm, the via fault) | about 1.5 minutes |

The clean-clone run of `.ci/run` (`env -i PATH="$PATH" PDK_ROOT=/opt/pdk PDK=sky130A HOME= CI=true bash .ci/run` on
a fresh clone of the commit that added the model bench) took 34.9 minutes of wall time on eight cores (2,095 s as `.ci/run` prints it) and
183.3 core-minutes of CPU (10,997 s, user and system, from `/usr/bin/time`), with no other simulation on the
machine, in which the spec check took 1,566 s and the three planted faults 276 s. That is within the 100 minutes
and below the aim of 200 core-minutes. Before the model bench, with its four corners, ten mismatch samples and
the thd fault's four corners, the same run took 28.2 minutes and 155.5 core-minutes. The previous clean-clone run, with the OTA's
schematic, took 48.3 minutes and 201 core-minutes beside four whole-circuit runs; the earlier ones with the
window's delay chains 52.2 minutes and 361 core-minutes with the machine to themselves, and 56.0 minutes and 336
core-minutes beside one or two whole-circuit runs.

## Alias bands

The filter samples at 500 kS/s, so tones within 150 kHz of every multiple of 500 kHz, from 350 kHz upward, fold
into 0 to 150 kHz. The specification's rows judge 150 to 250 kHz only. A prefilter must supply what the filter
cannot give at the folded frequency, so that every tone is rejected by 56 dB in total. The table is printed by
`PYTHONPATH=python python3 -m reeve.alias` from the synthesized response.

| Band | Tones | Filter attenuation | Prefilter needed |
|---|---|---|---|
| 500 kHz | 350 and 650 kHz | 66.7 dB | 0.0 dB |
| 500 kHz | 360 and 640 kHz | 47.5 dB | 8.5 dB |
| 500 kHz | 370 and 630 kHz | 35.7 dB | 20.3 dB |
| 500 kHz | 380 and 620 kHz | 25.0 dB | 31.0 dB |
| 500 kHz | 390 and 610 kHz | 13.3 dB | 42.7 dB |
| 500 kHz | 400 and 600 kHz | 0.9 dB | 55.1 dB |
| 1000 kHz | 850 and 1150 kHz | 66.7 dB | 0.0 dB |
| 1000 kHz | 860 and 1140 kHz | 47.5 dB | 8.5 dB |
| 1000 kHz | 870 and 1130 kHz | 35.7 dB | 20.3 dB |
| 1000 kHz | 880 and 1120 kHz | 25.0 dB | 31.0 dB |
| 1000 kHz | 890 and 1110 kHz | 13.3 dB | 42.7 dB |
| 1000 kHz | 900 and 1100 kHz | 0.9 dB | 55.1 dB |
Every tone within 100 kHz of a multiple of 500 kHz falls into the passband and needs the whole 56 dB from the prefilter.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | hand-written leaf cells, the top level, and the generated capacitor table and filter network |
| rtl/ | the sequencer in SystemVerilog, its Verilator and Icarus benches, and its Yosys script |
| python/reeve/ | synthesis, capacitor table, network generator, eleven-phase model, gate netlist to SPICE, measurements |
| benches/ | one folder for each bench, with its deck and its post script |
| sweeps/ | gm/ID and on-resistance sweeps behind the sizes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest suite, own test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes, the review table, and notes on each design failure |
| layout/ | the layout script of the OTA core (klayout.db) and its plot script |

## Out of scope

The alias bands above need a prefilter outside REEVE. The two-op-amp, seven-phase variant for 1 MS/s comes after
this specification is met.
