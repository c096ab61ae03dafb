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
| `make` | installs the Python packages, builds the sequencer netlists from RTL, and runs the typical-corner OOK demonstration through the whole transistor circuit (filter_ook; about 65 minutes of one core, see Whole circuit) |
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
| inp, inn | in | input, 0.4 V peak differential full scale, common mode vcm +- 0.1 V; driven from 2 kohm or less per side |
| vcm | in | 0.9 V common-mode reference, independent of vdd |
| iref | in | 10 uA reference current into the IP, from a source to vdd |
| thp, thn | in | slicer threshold V(thp) - V(thn); thp = vcm + Vth/2 and thn = vcm - Vth/2, common mode from 0.75 to 1.05 V |
| outp, outn | out | filter output, valid during phase 11; at most 0.1 pF of load per side |
| data, strobe | out | sliced sample at 500 kS/s and its one-clock marker |

The inputs are sampled: in phase 6 each input pin charges 2.83 pF (Cb1 to Cb5 and Cd of the filter netlist)
through a switch for one clock period of 182 ns less its gaps, from input plates that were shorted in pairs in
their dump phase of the sample before. The whole-circuit rows (step agreement, the OOK pattern, power) were
measured with 2 kohm per side (filter_step and filter_ook). By that capacitance and time alone, a source of more
than about 14 kohm per side leaves over 5 mV of a 0.4 V step unsampled in every sample, so a source such as an
envelope detector with an output of tens of kilohms needs a buffer before these pins.

The output pins are wired to the OTA, so whatever loads them also loads every update phase. The settling budget
and every filter bench include the 0.1 pF per side allowed here, and the loop benches take the differential margin
with nothing on the pins, the lightest load.

## Results

Every figure below is from the clean-clone run of `.ci/run` (`signoff run signoff/reeve.toml`) at the corners
named, unless a row says otherwise. The OTA, CMFB and bias are simulated from their extracted layouts, the OTA
and bias with their parallel fingers merged, and the switches and slicer from their schematics (Drawn OTA core).
Each OTA and offset row gives in brackets the same bench on the OTA's, CMFB's and bias's schematics
(`signoff sim signoff/reeve.toml BENCH --schematic`). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
cap and res high), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C, cap and res low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ota_settle | at most 160 ns | 60.43 (58.99) | 62.64 (61.53) | 72.51 (70.86) | 50.63 (49.12) | ota_settle |
| ota_settle_stretch | at most 80 ns | 60.43 (58.99) | 62.64 (61.53) | 72.51 (70.86) | 50.63 (49.12) | ota_settle |
| ota_pm | at least 60 deg | 70.39 (74.29) | 66.20 (69.37) | 71.25 (75.10) | 68.85 (72.65) | ota_loop, double injection, clear configuration with nothing on the pins |
| ota_cm_pm | at least 45 deg | 82.06 (81.98) | 83.35 (83.82) | 81.79 (82.17) | 82.97 (82.22) | ota_loop |
| ota_cm_shift (own) | at most 20 mV | 3.02 (2.45) | 0.31 (0.61) | 0.56 (0.77) | 2.55 (4.41) | ota_settle |
| ota_cm_cm2 (own) | at most 20 mV | 8.63 (4.89) | 5.52 (1.12) | 6.10 (2.27) | 12.10 (1.59) | ota_settle |
| ota_fold_drop (own) | at most 200 mV | 98.8 (100.3) | 96.8 (100.0) | 114.0 (121.1) | 87.5 (85.9) | ota_settle |
| ota_gain (own) | at least 66 dB over vcm +- 0.35 V per side | 71.38 (71.56) | 69.31 (69.42) | 66.83 (66.79) | 72.83 (73.01) | ota_loop |
| step_agreement | at most 5 mV | 1.301 | 0.897 | 1.246 | 1.590 | filter_step, against the model with the block parameters of the same corner (2.385, 2.054, 2.343 and 2.916 against the ideal model of the capacitor table) |
| power | at most 1.2 mW at tt | 1.092 | (0.906) | (0.959) | (1.236) | filter_step, judged at tt; the other corners printed, without the Icarus part of the sequencer |
| ook_transistor | 4 bits at tt | 4 | | | | filter_ook |
| startup_cm (own) | at most 20 mV | 9.516 | 6.737 | 7.652 | 13.825 | filter_step, at its first strobe after clear |
| startup_cm_mismatch (own) | at most 20 mV, each of 2 samples | 5.151, 3.547 | | | | startup, at tt |
| startup_gap_min (own) | at least 1 ns | 3.085 | 5.657 | 5.473 | 1.888 | filter_step, first running sample |
| startup_gap_max (own) | at most 8 ns | 3.715 | 6.730 | 6.388 | 2.432 | filter_step |
| startup_lead (own) | at least 0.5 ns | 2.326 | 5.004 | 3.880 | 1.595 | filter_step |
| startup_strobe_lead (own) | at least 0 ns | 0.330 | 0.400 | 0.497 | 0.240 | filter_step |
| step_gap_min (own) | at least 1 ns | 3.085 | 5.663 | 5.462 | 1.885 | filter_step, sample 4 |
| step_gap_max (own) | at most 8 ns | 3.719 | 6.764 | 6.293 | 2.430 | filter_step |
| step_lead (own) | at least 0.5 ns | 2.322 | 5.009 | 3.882 | 1.598 | filter_step |
| step_strobe_lead (own) | at least 0 ns | 0.330 | 0.399 | 0.492 | 0.241 | filter_step |
| step_cm_strobe (own) | at most 20 mV | 9.516 | 6.737 | 7.709 | 13.825 | filter_step, every strobe |
| ook_gap_min, ook_gap_max (own) | at least 1 ns, at most 8 ns | 3.085, 3.720 | | | | filter_ook, sample 4 |
| ook_lead, ook_strobe_lead (own) | at least 0.5 ns, at least 0 ns | 2.325, 0.330 | | | | filter_ook |
| ook_cm_strobe (own) | at most 20 mV | 9.516 | | | | filter_ook, every strobe |
| seq_gap_min (own) | at least 1 ns | 2.381 | 4.368 | 4.546 | 1.240 | seq_gap |
| seq_gap_max (own) | at most 8 ns | 4.312 | 7.791 | 7.204 | 2.912 | seq_gap |
| seq_lead (own) | at least 0.5 ns | 1.417 | 3.277 | 2.711 | 0.772 | seq_gap |
| seq_strobe_lead (own) | at least 0 ns | 0.270 | 0.319 | 0.425 | 0.176 | seq_gap |
| ota_offset (own) | within +-10 mV, 3 sigma of 30 samples | -1.52 to 1.77 (-1.29 to 1.24) | | | | offset, at tt |
| slicer_offset (own) | within +-45 mV, 3 sigma of 30 samples | -31.40 to 33.44 (-33.54 to 30.74) | | | | offset, at tt |
| offset_budget (own) | within +-50 mV, signed sum of each sample, 3 sigma of 30 samples | -31.40 to 33.43 (-33.54 to 30.74) | -37.13 to 40.37 (-48.09 to 46.32) | | -34.05 to 36.46 (-34.49 to 32.34) | offset, not run at ss_hot |
| gain_20k | within +-0.6 dB of the synthesized response | -0.017 | -0.018 | -0.017 | -0.022 | model: the behavioural model with the corner's block parameters |
| gain_90k | within +-0.6 dB of the synthesized response | -0.016 | -0.043 | -0.039 | -0.015 | model |
| stopband_yield | at least 95% of 200 draws with 56 dB from 150 to 250 kHz | 100 (worst draw 63.68 dB) | 100 (64.96) | 100 (65.04) | 100 (62.82) | model |
| thd | at most -60 dBc, 0.8 Vpp differential at 20 kHz | -105.9 | -101.0 | -95.8 | -111.0 | model |
| noise | at most 400 uVrms, 0 to 250 kHz | 452.1 | 424.3 | 476.5 | 447.2 | model, an estimate from .noise and kT/C; missed at every corner (pending) |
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
classes, the OTA's noise in each phase and the OTA and slicer offsets. ook_model_mismatch runs 10 mismatch samples
at tt, each with its own capacitor draw. The noise row is missed at every corner: kT/C is 200.8 to 238.9 uVrms and
the OTA's sampled noise 373.8 to 412.3 uVrms, because the OTA's input pair puts 1.23 to 1.30 pF on each summing
node (1.64 to 1.84 pF with the switch units and wires, against the 0.33 pF of the plan) and so raises every phase's
noise gain; it stands in signoff/pending with its figures.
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
misplaced-via fault, 441 s of CPU beside four other simulations).

| Cell | Area | Wiring capacitance | Transistors drawn |
|---|---|---|---|
| reeve_tgate | 184 um2 | 23.4 fF | 2 |
| reeve_bias | 2,335 um2 | 302.2 fF | 75 and 18 dummies |
| reeve_cmfb | 1,644 um2 | 214.1 fF | 16 |
| reeve_ota | 36,241 um2 (132.8 x 272.9 um) | 6,260 fF | 2,098 and 104 dummies |

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| core_pm, extracted (at least 60 deg) | 71.1 | 67.1 | 71.9 | 69.5 | `signoff sim signoff/reeve_ota.toml ota_core -j 1`, the same as in CI |
| core_pm, schematic | 74.2 | 69.3 | 75.1 | 72.6 | same, `--schematic` |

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
| ota_settle, extracted | 576 s | `/usr/bin/time signoff sim signoff/reeve.toml ota_settle -j 2` |
| ota_settle, schematic | 513 s | same, `--schematic` |
| ota_loop, extracted | 58 s | `/usr/bin/time signoff sim signoff/reeve.toml ota_loop -j 1` |
| ota_loop, schematic | 33 s | same, `--schematic` |
| offset, extracted (30 samples at each of tt, ss_cold and ff_cold) | 789 s | `signoff sim signoff/reeve.toml offset -j 4` |
| model, extracted (four corners) | 358 s, about 90 s a corner: settling 41 to 48 s, noise 14 s, offsets 9 to 10 s, transfer, summing node and switch charge 3 to 5 s each, the model's rows about 10 s | `/usr/bin/time signoff sim signoff/reeve.toml model --samples 0 -j 4`, 121 s of wall time |
| model, 10 mismatch samples and the nominal run at tt | 945 s | `/usr/bin/time signoff sim signoff/reeve.toml model --corner tt -j 4`, 267 s of wall time |
| ota_core, extracted | 416 s | `/usr/bin/time signoff sim signoff/reeve_ota.toml ota_core -j 1`, and 27 s with `--schematic` |
| make crossings, ota_loop and ota_settle (16 runs) | 1,081 s | `make crossings CROSSING_BENCHES="ota_loop ota_settle" CROSSING_CORES=8`; the tgate_ron and slicer_decide runs took 1,342 s with the others before |

Each is user and system time of the whole command from `/usr/bin/time`, beside other simulations.

### Whole circuit

The whole-circuit benches run every analog block as kit transistors (bias, OTA, CMFB, the 294 switch pairs
of the network, the slicer), with the sequencer split in two. Its timing half,
`build/rtl/reeve_sequencer_drive.spice` (173 cells, 928 transistors), holds every cell that times the
switches: the clock input, the enable windows with their two loaded delay cells, the line gates and drivers,
the CMFB clock lines and the strobe and data flops. Only its phase state and decode (`rtl/reeve_phase_state.sv`)
run event-driven, in Icarus through d_cosim, clocked from the transistor state clock
(`benches/common/reeve_sequencer_cosim.spice`). Each whole run starts from the supply ramp, with the real
switched-capacitor CMFB and no bench source on cmc.

filter_step runs in CI at every corner and filter_ook at tt. filter_step prints the output common mode at its
first strobe after clear (startup_cm) and the least gap, largest gap, early lead and strobe lead at the switch
gates over the eleven boundaries of the first running sample (the startup rows) and over sample 4 (the step
rows), and filter_ook the same over its sample 4. startup runs the two mismatch samples at tt. seq_gap runs the
sequencer's whole transistor netlist, its decode included, at every corner.

These runs are slow. The XSPICE bridges make ngspice lower its truncation-error tolerance from 7 to 1 for the
whole circuit, which the transistor flops need anyway, and each of some 290 time points a clock evaluates every
device. The sequencer's kit cells are simulated with their exactly parallel fingers as one kit device each, with
the finger's width, `m` the finger count and the kit's `mult` the same count (note: The sequencer's kit cells
simulate with their parallel fingers merged), so the timing half is 572 devices, and the analog part about 720.
The window's delay chains drew 58% of the time points until each became one loaded delay cell
(note: Whole-circuit simulation time). KLU took 180 s where Sparse 1.3 took 241 s over the first 3 us of the
startup deck at tt, so the fixture uses KLU.

| Bench | Simulated | Time of one core | Run |
|---|---|---|---|
| filter_step, tt | 68.7 us | 49.8 min | CI run below, from the run's deck to its last log, the post script's block benches (about 100 s) included |
| filter_step, ss_cold | 68.7 us | 50.3 min | same |
| filter_step, ss_hot | 68.7 us | 47.8 min | same |
| filter_step, ff_cold | 68.7 us | 57.5 min | same |
| filter_ook, tt | 89.2 us | 64.2 min | same |
| startup, tt, each of two mismatch samples | 16.75 us | 12.0 and 12.9 min | same |
| seq_gap, each corner | 16.42 us | 9.0 to 11.8 min | same |
| startup, tt | 16.75 us | 9.3 min (557.2 s); 9.7 min (582.7 s) with the 1.2 pF compensation and 14.9 min (892.0 s) before the merged kit cells | `/usr/bin/time signoff sim signoff/reeve.toml startup --corner tt -j 1 --samples 0`, beside up to seven other simulations |
| seq_gap, tt | 16.42 us | 9.5 min (570.3 s), against 13.3 min (795.5 s) before the merged kit cells | `/usr/bin/time signoff sim signoff/reeve.toml seq_gap --corner tt -j 1`, the two side by side |

In CI each whole run, one ngspice thread, has a core of its own beside up to seven other simulations, so its wall
time stands for its CPU time. The same times vary between runs on this machine: an earlier clean-clone run of the
same circuits and benches gave filter_step 56.4 to 67.8 minutes a corner, filter_ook 74.8 and seq_gap, which holds
no analog block, 11.3 to 14.1. filter_step at tt takes 106,517 time points (about 1,550 a microsecond, against
some 1,580 with the OTA's 1.2 pF of compensation), and startup at tt, the whole circuit through its clear, took
557.2 s of one core on its own against 582.7 s with the 1.2 pF, so the larger compensation costs no simulation
time. With the 1.2 pF, filter_step took 42.5 to 47.9 minutes a corner in CI and filter_ook 54.0. filter_step is over its aim of 30 minutes of one core and filter_ook
over its aim of 45, which whole_cpu_time in signoff/pending keeps open. The clear is not shorter: a preset of the CMFB in reset was tried and not kept
(note: A CMFB preset, and the bias start-up that sets the clear), and start-up devices in the bias, which bring
the output common mode within 5 mV after at most 5.2 us, would still need six samples to cover it twice; they
are not in the design yet (note: Start-up of the bias). The six-sample clear is shorter than twice the present
start-up of 10.4 to 11.1 us, which clear_length in signoff/pending keeps open.

The CI figures below are wall times from the run's own files (each run's deck to its last log) in the clean-clone
run of `.ci/run` below, so up to eight simulations shared the eight cores.

| Bench in CI | Time a corner |
|---|---|
| filter_step | 47.8 to 57.5 min |
| filter_ook (tt) | 64.2 min |
| ota_settle (two phases, extracted OTA) | 2.2 to 2.5 min |
| ota_loop | 11 to 15 s |
| offset (30 mismatch samples at each of tt, ss_cold and ff_cold) | 8 to 14 s each |
| seq_gap (16.42 us, through the six-sample clear) | 9.0 to 11.8 min |
| startup (two mismatch samples at tt) | 12.0 and 12.9 min |
| model (four corners and ten mismatch samples at tt) | 76 to 94 s |
| logic_bench | under 1 minute |
| signoff/reeve_ota.toml (drc, lvs, pex, core_pm, the via fault) | about 2.5 minutes |

The clean-clone run of `.ci/run` (`env -i PATH="$PATH" PDK_ROOT=/opt/pdk PDK=sky130A HOME= CI=true bash .ci/run` on
a fresh clone of the last commit before these run times were written in) took 78.9 minutes of wall time on eight
cores (4,732 s as `.ci/run` prints it) and 414.1 core-minutes of CPU (24,849 s, user and system, from
`/usr/bin/time`), with no other simulation on the machine, in which the spec check took 3,998 s and the three
planted faults 387 s. Every row figure equals that of the earlier run, which took 87.8 minutes and 482.9
core-minutes with the documents' block benches beside it in its last 12 minutes. filter_ook sets the wall time:
signoff starts it a few minutes into the spec check, once an earlier run frees a slot, and it ends last. That is
within the 100 minutes, and over the aim of 60. With the 1.2 pF compensation the same run took 65.9 minutes and
361.6 core-minutes, and 34.9 minutes and 183.3 core-minutes before the two whole-circuit benches.

A later clean-clone run of the same circuits and benches on the same machine, with no other simulation on it
(the commit after these run times, which changes documents alone), gave every row figure the same (values.csv
compared) but took 103.7 minutes of wall time (6,221 s as `.ci/run` prints it) and 579.3 core-minutes (34,758 s):
filter_step 69.2 to 80.7 minutes a corner, filter_ook 88.0, seq_gap 15.0 to 17.4, the startup samples 16.8 and
17.3, ota_settle 3.5 to 3.7, spec 5,500 s and faults 328 s. On that day eight ota_settle runs at tt side by side
took 167 to 211 s each and one alone 143 s, against 140 s side by side in the 78.9-minute run, so the machine
gave less to each of eight simulations than before. These circuits therefore take 79 to 104 minutes of CI on
this machine, and the limit of 100 minutes is not held on every run (whole_cpu_time in signoff/pending).

A third clean-clone run of the same circuits and benches (commit a73f270), on a new machine of the same kind with
no other simulation on it, gave for every row the figure of the row table under Results, to within a unit of its
last digit, and took 81.0 minutes of wall time (4,861 s as `.ci/run` prints it) and 418.4 core-minutes (25,102 s):
filter_step 47.9 to 55.5 minutes a corner, filter_ook 64.5, seq_gap 10.0 to 11.3, the startup samples 11.4 and
12.4, ota_settle 2.2 to 2.4, spec 4,013 s and faults 441 s.

A fourth, of the commit that set the time-outs below (d5c6bd2, which changes no circuit, bench or row), on the same
machine later the same day and again with no other simulation on it, gave the same values.csv as the third and took
123.8 minutes of wall time (7,427 s as `.ci/run` prints it) and 696.2 core-minutes (41,772 s): filter_step 82.3 to
94.2 minutes a corner, filter_ook 104.4, seq_gap 20.1 to 23.0, the startup samples 22.2 and 23.3, ota_settle 3.8 to
4.3, spec 6,503 s and faults 466 s. That is past the 100 minutes, and past the 120 at which a landing stops CI.

The figures were the same in all four runs, on two machines, but a run's time follows the speed of the core that
runs it, which changed here by up to a factor of two within one day (seq_gap at ff_cold took 10.6 and 23.0
minutes). signoff stops a run at its bench's time-out and leaves the run's rows unmeasured, which fails the spec
check. The time-outs of the whole-circuit benches in signoff/reeve.toml are therefore 210 minutes for filter_step
and 220 for filter_ook, about twice their longest runs above (94.2 and 104.4 minutes). With 90 minutes, filter_step
at ff_cold would have been stopped in the fourth run. seq_gap and startup keep 60 minutes, 2.6 times their longest
runs (23.0 and 23.3). On a machine with slower cores CI takes longer in proportion.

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
