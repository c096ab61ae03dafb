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
| `make` | installs the Python packages, builds the sequencer netlists from RTL, and runs the typical-corner OOK demonstration through the whole transistor circuit (about 95 minutes of one core, and not judged yet, see below) |
| `make test` | the same build, then the pytest suite and `signoff run` on every configuration in signoff/, and prints signoff/pending |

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

Every figure below is from the schematic (junction areas and estimated wire loads, no layout yet), from the
clean-clone run of `.ci/run` that `signoff run signoff/reeve.toml` made at the corners named, unless a row says
otherwise. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, cap and res high), ss_hot (1.62 V, 85 C),
ff_cold (1.98 V, -20 C, cap and res low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| ota_settle | at most 160 ns | 56.44 | 60.96 | 65.25 | 44.84 | ota_settle |
| ota_settle_stretch | at most 80 ns | 56.44 | 60.96 | 65.25 | 44.84 | ota_settle |
| ota_pm | at least 60 deg | 76.74 | 72.96 | 76.10 | 76.38 | ota_loop |
| ota_cm_pm | at least 45 deg | 86.10 | 85.62 | 86.54 | 85.50 | ota_loop |
| ota_cm_shift (own) | at most 20 mV | 1.74 | 3.11 | 5.15 | 0.52 | ota_settle |
| ota_gain (own) | at least 66 dB at ss_cold | 68.81 | 66.27 | 53.27 (not judged) | 69.60 | ota_loop |
| step_agreement, power, ook_transistor | 5 mV, 1.2 mW, 4 bits | pending | pending | pending | pending | filter_step, filter_ook |
| startup_cm (own) | at most 20 mV | no strobe in the run | 14.68 | see below | see below | startup |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | logic_bench |

The model rows (gain_20k, gain_90k, stopband_yield, thd, noise, ook_model, ook_model_mismatch) and the logic flow
rows (logic_setup, logic_hold, logic_route) are not built yet and stand in signoff/pending.

Block figures from `signoff sim signoff/reeve.toml BENCH --corner C`, schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| switch unit worst on-resistance, ohm | 499 | 1463 | | 282 | tgate_ron |
| slicer wrong decisions at +-10 and +-50 mV, threshold common mode 0.75 and 1.05 V | 0 | 0 | 0 | 0 | slicer_decide |
| slicer strobe to q, ns | 5.06 | 5.88 | 5.72 | 4.57 | slicer_decide |
| sequencer gap, least (seq_gap_min, at least 1), ns | 1.946 | 2.963 | 3.147 | 1.189 | seq_gap |
| sequencer gap, largest (seq_gap_max, at most 8), ns | 3.878 | 6.390 | 5.790 | 2.858 | seq_gap |
| sequencer early lead, least (seq_lead, at least 0.5), ns | 1.440 | 2.215 | 2.438 | 0.754 | seq_gap |
| strobe ahead of fb6e falling (seq_strobe_lead, at least 0), ns | 0.270 | 0.320 | 0.425 | 0.176 | seq_gap |

Synthesis figures from `make synthesis`: root error 0.000979 against 0.001, kT/C noise 258.1 uVrms at 85 C,
37.8 pF of MIM per side, the capacitor table's own stopband 66.58 dB from 150 to 250 kHz, and an offset gain of
0.013 from OTA offset to the output.

## Run times

The settling figures above come from `signoff sim signoff/reeve.toml ota_settle --corner C` with the CMFB
clocks at the sequencer's latest edges (cm2 from 2.5 to 12.5 ns after the rising clk, as seq_gap measured them at
ss_cold), with the step set to the largest jump into each benched phase (0.708 V into p8 and 0.969 V into the
lighter p9, printed by `make synthesis`).

### Whole circuit

The whole-circuit benches (startup in CI, and filter_step and filter_ook from `make filter-step` and `make demo`
through `benches/whole/reeve_whole.toml`) run every analog block as kit transistors, and the sequencer split in
two. Its timing half, `build/rtl/reeve_sequencer_drive.spice` (186 kit cells, 1,024 transistors), holds the clock
input, the enable windows, the line gates and drivers, the CMFB clocks and the strobe and data flops. Its phase
state and decode (`rtl/reeve_phase_state.sv`) run event-driven in Icarus through d_cosim, clocked from the
transistor state clock (`benches/common/reeve_sequencer_cosim.spice`). Each whole run starts from the supply ramp,
with the real switched-capacitor CMFB.

These runs are slow. The XSPICE bridges make ngspice lower its truncation-error tolerance from 7 to 1 for the
whole circuit, which seq_gap needs anyway at ff_cold, and every one of the 1,024 timing transistors and about
650 analog ones is evaluated at each of some 330 time points a clock. KLU took 180 s where Sparse 1.3 took 241 s
over the first 3 us of the startup deck at tt, so the fixture uses KLU.

| Bench | Simulated | CPU time, one core | Run |
|---|---|---|---|
| startup, tt | 9 us, two-sample clear | 16.9 min | `signoff sim benches/whole/reeve_whole.toml startup --corner tt` |
| startup, ss_cold | 18 us, six-sample clear | 41.1 min | scratch copy of the same deck, before the output sinks changed |
| filter_step, every corner | 61.5 us | stopped at 76 min before the end | clean-clone CI run, see doc/notes/whole_circuit_phase_count.md |
| filter_ook, tt | 85 us | stopped at 74 min before the end | same |

In that clean-clone run the phase state counted more clock_state edges than clk gives, by an amount that depends on
the corner, so the first strobe came at 11.36 us at ss_cold and after 13.5 us at tt, against 14.64 us by the RTL.
filter_step and filter_ook place their input from a fixed strobe time, so they are out of signoff/reeve.toml until
that is found, and step_agreement, power and ook_transistor stay in signoff/pending. Their decks already print the
least gap, early lead and strobe lead of one running sample at the switch gates.

| Bench in CI | CPU time a corner, one core |
|---|---|
| ota_settle (two phases) | 4.3 to 5.2 min |
| ota_loop | 10 to 60 s |
| seq_gap (14.42 us, through the five-sample clear) | 26.1 to 28.2 min |
| startup (13.5 us) | STARTUP_CPU |
| logic_bench | under 1 minute |

CI_TIME_LINE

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

## Out of scope

The alias bands above need a prefilter outside REEVE. The two-op-amp, seven-phase variant for 1 MS/s comes after
this specification is met.
