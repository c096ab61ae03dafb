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
| `make` | installs the Python packages, builds the sequencer netlist from RTL, and runs the typical-corner OOK demonstration through the whole transistor circuit (more than an hour of one core) |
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
| ota_settle | at most 160 ns | 57.6 | 68.9 | 69.3 | 44.5 | ota_settle |
| ota_settle_stretch | at most 80 ns | 57.6 | 68.9 | 69.3 | 44.5 | ota_settle |
| ota_pm | at least 60 deg | 77.0 | 73.4 | 76.5 | 76.5 | ota_loop |
| ota_cm_pm | at least 45 deg | 86.2 | 85.9 | 86.7 | 85.6 | ota_loop |
| ota_cm_shift (own) | at most 20 mV | 3.27 | 2.54 | 4.21 | 3.94 | ota_settle |
| ota_gain (own) | at least 66 dB at ss_cold | 68.8 | 66.86 | 57.9 (not judged) | 69.7 | ota_loop |
| step_agreement, power, ook_transistor | 5 mV, 1.2 mW, 4 bits | pending | pending | pending | pending | filter_step, filter_ook |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | logic_bench |

The model rows (gain_20k, gain_90k, stopband_yield, thd, noise, ook_model, ook_model_mismatch) and the logic flow
rows (logic_setup, logic_hold, logic_route) are not built yet and stand in signoff/pending.

Block figures from `signoff sim signoff/reeve.toml BENCH --corner C`, schematic:

| Figure | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| switch unit worst on-resistance, ohm | 499 | 1463 | | 282 | tgate_ron |
| slicer wrong decisions at +-10 and +-50 mV, threshold common mode 0.75 and 1.05 V | 0 | 0 | 0 | 0 | slicer_decide |
| slicer strobe to q, ns | 5.06 | 5.88 | 5.72 | 4.57 | slicer_decide |
| sequencer gap, least, ns | 1.97 | 3.39 | | -2.49 (open) | seq_gap |
| sequencer early lead, least, ns | 1.33 | 2.24 | | 0.78 | seq_gap |

Synthesis figures from `make synthesis`: root error 0.000979 against 0.001, kT/C noise 258.1 uVrms at 85 C,
37.8 pF of MIM per side, the capacitor table's own stopband 66.58 dB from 150 to 250 kHz, and an offset gain of
0.013 from OTA offset to the output.

## Run times

The settling figures above come from `signoff sim signoff/reeve.toml ota_settle --corner C` after the CMFB refresh
moved into the non-overlap gap (cm2 from 1 to 6 ns after the rising clk), with the step set to the largest jump
into each benched phase (0.708 V into p8 and 0.969 V into the lighter p9, printed by `make synthesis`). With the
refresh at mid-phase the same bench gave 114.9 ns at ss_hot.

The whole-circuit benches run from `benches/whole/reeve_whole.toml` (`make startup`, `make filter-step
CORNER=tt`, `make demo`) and not in CI, because none of them has finished a run yet. In them the sequencer is
split: its timing half (clock input, enable windows, line gates and drivers, CMFB clocks, strobe and data flops,
`build/rtl/reeve_sequencer_drive.spice`) is kit transistors, and its phase state and decode
(`rtl/reeve_phase_state.sv`) run event-driven in Icarus through d_cosim, clocked from the transistor state clock
(`benches/common/reeve_sequencer_cosim.spice`). Every analog block is transistors. The first startup run at tt
in this form had not finished 9 us of simulated time after 30 minutes of one core, which is why the startup,
step_agreement, power and ook_transistor rows stand in signoff/pending.

| Bench | CPU time at tt, one core |
|---|---|
| ota_settle (two phases) | 286 to 327 s of wall time a corner |
| ota_loop | 37 to 53 s |
| logic_bench | under 1 minute |
| startup, filter_step, filter_ook | not finished: startup over 30 minutes for 9 us |

A clean-clone run of `bash .ci/run` with an empty HOME took 703 s on eight cores: build, 129 pytest cases, and
`signoff run signoff/reeve.toml` (spec 376 s, planted faults 304 s), ending in SIGNOFF OPEN.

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
