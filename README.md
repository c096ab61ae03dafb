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
| `make layout` | draws the OTA core (reeve_tgate, reeve_bias, reeve_cmfb, reeve_ota) from the schematics into build/layout (part of the build) |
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
named, unless a row says otherwise. The bias and CMFB are simulated from their extracted layouts and the OTA,
switches and slicer from their schematics (Drawn OTA core). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
cap and res high), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -20 C, cap and res low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ota_settle | at most 160 ns | 57.17 | 65.54 | 70.61 | 48.50 | ota_settle |
| ota_settle_stretch | at most 80 ns | 57.17 | 65.54 | 70.61 | 48.50 | ota_settle |
| ota_pm | at least 60 deg | 69.79 | 66.97 | 71.02 | 68.49 | ota_loop |
| ota_cm_pm | at least 45 deg | 88.27 | 90.03 | 88.83 | 87.91 | ota_loop |
| ota_cm_shift (own) | at most 20 mV | 7.92 | 6.27 | 4.36 | 4.05 | ota_settle |
| ota_gain (own) | at least 66 dB over vcm +- 0.35 V per side | 72.78 | 69.78 | 67.37 | 74.15 | ota_loop |
| step_agreement | at most 5 mV | 1.739 (1.833 before the output-stage change) | 1.668 | 3.097 | 2.461 | filter_step, out of CI (pending; see Whole circuit); ss_cold, ss_hot and ff_cold before the output-stage change |
| power | at most 1.2 mW at tt | 0.806 (0.862 before) | 0.714 | 0.756 | 0.976 | filter_step, out of CI (pending) |
| ook_transistor | 4 bits at tt | 4 | | | | filter_ook, out of CI (pending), before the output-stage change |
| startup_cm (own) | at most 20 mV | 4.10 | 1.11 | 1.20 | 12.60 | startup |
| startup_gap_min (own) | at least 1 ns | 2.649 | 4.294 | 4.068 | 1.847 | startup, whole circuit |
| startup_gap_max (own) | at most 8 ns | 3.282 | 5.365 | 4.982 | 2.382 | startup |
| startup_lead (own) | at least 0.5 ns | 2.350 | 3.928 | 3.620 | 1.563 | startup |
| startup_strobe_lead (own) | at least 0 ns | 0.330 | 0.402 | 0.498 | 0.239 | startup |
| seq_gap_min (own) | at least 1 ns | 1.951 | 2.965 | 3.152 | 1.190 | seq_gap |
| seq_gap_max (own) | at most 8 ns | 3.874 | 6.386 | 5.816 | 2.861 | seq_gap |
| seq_lead (own) | at least 0.5 ns | 1.440 | 2.211 | 2.438 | 0.758 | seq_gap |
| seq_strobe_lead (own) | at least 0 ns | 0.270 | 0.313 | 0.426 | 0.176 | seq_gap |
| ota_offset (own) | within +-10 mV, 3 sigma of 30 samples | -1.94 to 1.83 | | | | offset, at tt |
| slicer_offset (own) | within +-45 mV, 3 sigma of 30 samples | -38.19 to 36.77 | | | | offset, at tt |
| offset_budget (own) | at most 50 mV, 3 sigma of 30 samples | 30.58 | | | | offset, at tt |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | logic_bench |

The offset bench measures the OTA and the slicer of one mismatch sample together (doc/offset.rst). The
specification budgets only their sum at the output, 50 mV at 3 sigma, and the split of 10 mV at the OTA's input and
45 mV at the slicer is ours. startup_cm under mismatch is the row startup_cm_mismatch, two fixed-seed samples of
the startup bench at tt.

The model rows (gain_20k, gain_90k, stopband_yield, thd, noise, ook_model, ook_model_mismatch) and the logic flow
rows (logic_setup, logic_hold, logic_route) are not built yet and stand in signoff/pending.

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
misplaced-via fault, 82 s of CPU).

| Cell | Area | Wiring capacitance | Transistors drawn |
|---|---|---|---|
| reeve_tgate | 184 um2 | 23.4 fF | 2 |
| reeve_bias | 1,344 um2 | 199.5 fF | 46 and 18 dummies |
| reeve_cmfb | 1,644 um2 | 214.1 fF | 16 |
| reeve_ota | 16,962 um2 (127.5 x 132.5 um) | 2,462 fF | 870 and 50 dummies |

| Figure | tt | ss_cold | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| core_pm, extracted (at least 60 deg) | 66.5 | 63.1 | 67.2 | 65.4 | `signoff sim signoff/reeve_ota.toml ota_core --corner C -j 1` |
| core_pm, schematic | 69.5 | 66.6 | 70.7 | 68.4 | same, `--schematic` |

signoff/reeve.toml takes the bias and CMFB from their layouts. It keeps the OTA's schematic, because Magic
extracts each of the OTA's 920 fingers as a device: with the extracted OTA the startup run at tt took 37.3 minutes
of one core instead of 24.8, and ota_settle about 14 minutes a corner, which CI's hour cannot hold next to the
seq_gap runs. The OTA rows on the extracted OTA, CMFB and bias (`signoff sim signoff/reeve.toml BENCH --corner C
-j 1` with the OTA's layout key) are kept in signoff/pending (layout_ota_key), all met: ota_settle 56.7, 64.8, 72.3
and 47.5 ns, ota_pm 65.9, 63.5, 67.1 and 64.6 deg, ota_gain 72.75, 69.76, 67.35 and 74.12 dB at tt, ss_cold, ss_hot
and ff_cold. reeve_tgate keeps its schematic because the network uses it in several widths (`units=N`).

## Run times

The settling figures above come from `signoff sim signoff/reeve.toml ota_settle --corner C` with the CMFB
clocks at the sequencer's latest edges (cm2 from 2.5 to 13.5 ns after the rising clk, as seq_gap measured them at
ss_cold), with the step set to the largest jump into each benched phase (0.708 V into p8 and 0.969 V into the
lighter p9, printed by `make synthesis`).

### Whole circuit

The whole-circuit benches run every analog block as kit transistors (bias, OTA, CMFB, the 294 switch pairs
of the network, the slicer), with the sequencer split in two. Its timing half,
`build/rtl/reeve_sequencer_drive.spice` (186 kit cells, 1,024 transistors), holds every cell that times the
switches: the clock input, the enable windows, the line gates and drivers, the CMFB clock lines and the
strobe and data flops. Only its phase state and decode (`rtl/reeve_phase_state.sv`) run event-driven, in
Icarus through d_cosim, clocked from the transistor state clock (`benches/common/reeve_sequencer_cosim.spice`).
Each whole run starts from the supply ramp, with the real switched-capacitor CMFB and no bench source on cmc.
startup runs in CI at every corner and prints the least gap, largest gap, early lead and strobe lead at the
switch gates over the eleven boundaries of the first running sample, held by its own rows. filter_step and filter_ook take longer than CI's hour of wall time, so
they run from `benches/whole/reeve_whole.toml` (`make filter-step`, `make demo`), with their rows and the
in-run gap rows there, and step_agreement, power and ook_transistor stand in signoff/pending.

These runs are slow. The XSPICE bridges make ngspice lower its truncation-error tolerance from 7 to 1 for the
whole circuit, which seq_gap needs anyway at ff_cold, and every one of the 1,024 timing transistors and about
650 analog ones is evaluated at each of some 330 time points a clock. KLU took 180 s where Sparse 1.3 took 241 s
over the first 3 us of the startup deck at tt, so the fixture uses KLU.

| Bench | Simulated | CPU time, one core | Figures | Run |
|---|---|---|---|---|
| filter_step, tt, new output stage | 62.7 us | 94.9 min | step_error_mv 1.739, power_mw 0.806; least gap 2.649 ns, largest 3.282 ns, early lead 2.359 ns, strobe lead 0.331 ns | `signoff sim benches/whole/reeve_whole.toml filter_step --corner tt -j 1`, the OTA of the output-stage change on its schematic with the wire estimates then in it |
| filter_step, tt | 62.7 us | 136.5 min | step_error_mv 1.833, power_mw 0.862 | `signoff sim benches/whole/reeve_whole.toml filter_step --corner tt -j 1` |
| filter_step, ss_cold | 62.7 us | 136.7 min | step_error_mv 1.668, power_mw 0.714 | same, `--corner ss_cold` |
| filter_step, ss_hot | 62.7 us | 129.7 min | step_error_mv 3.097, power_mw 0.756 | same, `--corner ss_hot` |
| filter_step, ff_cold | 62.7 us | 146.0 min | step_error_mv 2.461, power_mw 0.976 | same, `--corner ff_cold` |
| filter_ook, tt | 89.2 us | 133.8 min | bits_correct 4 of 4; least gap 2.648 ns, largest 3.285 ns, early lead 2.356 ns, strobe lead 0.331 ns | `signoff sim benches/whole/reeve_whole.toml filter_ook --corner tt -j 1`, the circuit before the OTA's output-stage change |
| startup, ss_hot | 16.75 us | 28.6 min | startup_cm_mv 18.951, first strobe 16.638 us | `signoff sim signoff/reeve.toml startup --corner ss_hot -j 1` |
| startup, tt | 16.75 us | 24.8 min | startup_cm_mv 13.27, gap_min_ns 2.658, gap_max_ns 3.288, lead_min_ns 2.360, strobe_lead_ns 0.330 | `signoff sim signoff/reeve.toml startup --corner tt -j 1`, with the gap rows |

The four filter_step rows without a note and the startup rows ran the circuit before the OTA's output-stage change (the commit before it, 5a0d727, and
the filter_step runs at once on one machine of eight cores with two block runs beside them); filter_ook ran that circuit too, beside up to
six other runs. The new output stage ran filter_step at tt alone so far, beside up to six other runs. The in-run gap rows of filter_step were met at every corner: least gap 2.655,
4.250, 4.064 and 1.826 ns, largest gap 3.284, 5.357, 4.966 and 2.379 ns, least early lead 2.356, 3.930, 3.639
and 1.597 ns and strobe lead 0.331, 0.400, 0.494 and 0.242 ns at tt, ss_cold, ss_hot and ff_cold. filter_step
is over its aim of 30 minutes of one core by more than four times, and filter_ook over its aim of 45 minutes,
so neither fits CI's hour of wall time; whole_cpu_time in signoff/pending keeps that open.

The CI figures below are wall times from the run's own files. That run had two more whole-circuit runs
beside it for its first 18 minutes and one for the rest (the startup mismatch samples), so up to ten simulations
shared eight cores and each figure is above its CPU time.

| Bench in CI | Time a corner |
|---|---|
| ota_settle (two phases) | 3.5 to 4.1 min |
| ota_loop | 15 to 19 s |
| offset (30 mismatch samples at tt) | 4.9 min for the 30 |
| seq_gap (16.42 us, through the six-sample clear) | 39.4 to 45.1 min; 30.4 min of CPU at ff_cold in a run of its own (`/usr/bin/time`) |
| startup (16.75 us, to the first strobe after the six-sample clear) | 43.0 to 47.3 min; 24.8 min of CPU at tt on the schematic core, in a run of its own (`/usr/bin/time`) |
| logic_bench | under 1 minute |
| signoff/reeve_ota.toml (drc, lvs, pex, ota_core, the via fault) | under 1 minute |

The clean-clone run of `.ci/run` (`env -i PATH="$PATH" PDK_ROOT=/opt/pdk PDK=sky130A HOME= CI=true bash .ci/run` on
a fresh clone of the commit that reran the crossings) took 56.0 minutes of wall time on eight cores (3,360 s for
`make test`) and 336 core-minutes of CPU (20,178 s, user and system, from `/usr/bin/time`). That is within the hour
but over the aim of 200 core-minutes, so it would not pass within 120 minutes on two cores. The eight startup and
seq_gap runs are almost all of it. The previous clean-clone run, with the OTA before its output-stage change and
no layouts, took 43.0 minutes and 278 core-minutes. A second clean-clone run, of the commit that added the notes on the CMFB fault and the extracted OTA's run time, had the machine to itself: 52.2 minutes of wall time (3,131 s for `make test`) and 361 core-minutes (21,673 s), with the same verdicts.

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
