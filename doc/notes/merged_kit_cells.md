# The sequencer's kit cells simulate with their parallel fingers merged

The kit's SPICE library writes every finger of a standard cell as a transistor of its own, so inv_8 is 16
devices and buf_4 is 10. `make rtl` now writes the sequencer's netlists with copies of the kit cells in
which each set of exactly parallel fingers (same model, gate and body net, the same two diffusion nets in
either order, the same w and l) is one kit device with the finger's w and l, `m` the finger count and the
kit's `mult` the same count. Everything else in a cell stays as the kit writes it. The copies are named
`reeve_hd__` and the kit cell's suffix, because signoff supplies the kit's cells to every deck and drops a
deck's own copies of them. A cell with nothing to merge keeps the kit's name. This is for simulation only,
and the synthesized Verilog and the kit cells that a layout would place do not change.

Nine cell types have parallel fingers: inv_2, inv_4, inv_6 and inv_8 become 2 devices (from 4, 8, 12 and
16), clkinv_1 and clkinv_2 become 2 (from 3 and 5), and buf_2, buf_4 and clkbuf_2 become 4 (from 6, 10 and
6). The flops, gates and delay cells have none. The timing half `reeve_sequencer_drive` goes from 928 to 572
devices and the whole sequencer from 1489 to 1128. The netlist's first line gives both counts.

## First form: w summed, nf counted

The copies were first written as the OTA's drawn fingers are, one device with w the sum and nf the count.
They followed the kit cells within 0.4% in delay at tt, but at ss_hot and ff_cold the inverters were off by up
to 3.8% (inv_8 -3.1% and -2.3% at ss_hot on a rising and a falling input, +3.2% and +2.3% at ff_cold;
clkinv_2 -3.8% at ss_hot), faster at ss and slower at ff.

The cause is the kit's MOS wrappers. They scale the corner's threshold shift (`sw_vth0_*`) by narrow-width
factors of the instance's w, such as `(0.035*7/w+0.965)` for the nfet, and with nf fingers w is the total
width. A 0.65 um nfet finger at ss_hot gets a `delvto` of 45 mV, and a device of 5.2 um in 8 fingers 23 mV.
The pfet_01v8_hvt fingers of inv_8 get -75 mV, and their summed device -61 mV. With the two `sw_vth0`
parameters set to 0 on top of the ss_hot and ff_cold headers, the summed copies came back within 0.34%. The
wrappers take no instance parameter that reaches `delvto` apart from w, so a summed device cannot carry the
finger's threshold shift. The nfet wrapper scales its random threshold term by the same factors, so a
summed nfet would also draw about half the mismatch sigma of its fingers' average.

The fix is `m` with `mult`. `m` keeps the finger's w and l in every formula of the wrapper and multiplies the
device, and `mult`, which the wrapper uses only in its mismatch term `AGAUSS(0,1,1)/sqrt(l*w*mult)`, divides the
one draw's sigma by the root of the finger count, as the average of that many independent fingers has. The
same narrow-width scaling holds for every multi-finger device that the project writes with nf, the OTA's
merged fingers included, whose fingers are 2 um wide and more; it was not measured there.

## Junction geometry

The kit's cell netlists give no `as`, `ad`, `ps` or `pd`, and the kit's MOS wrappers pass 0 for each. With
`ngbehavior=hsa`, which every signoff deck sets, ngspice treats these zeros as not given and BSIM4 computes
the junctions from w and nf. The kit's models set `dmcg` and `dmdg` to 0, so the computed areas are zero and
only the gate-edge sidewall is left, which `m` multiplies with the rest of the device.

## Equivalence

`python3 -m reeve.kitcells CELL ...` with a corner's signoff variables runs one small deck per cell, with
the kit cell and its copy side by side, each driven by 100 ps ramps and loaded by four kit copies of the
same cell. It prints the 50% delay for a rising and a falling input and the input capacitance from the
charge that the ramp delivers, with the copy's error against the kit cell. With `m` and `mult`, every one of
the nine copies printed +0.00% for each figure at tt, ss_hot and ff_cold. The kit's figures:

| cell | tt rise, fall (ps), cin (fF) | ss_hot | ff_cold |
|---|---|---|---|
| inv_2 | 48.88, 96.67, 4.12 | 62.76, 119.33, 3.99 | 37.47, 91.25, 4.24 |
| inv_8 | 48.88, 96.67, 16.46 | 62.76, 119.33, 15.98 | 37.47, 91.25, 16.96 |
| clkinv_1 | 68.47, 78.44, 2.46 | 98.04, 97.41, 2.38 | 52.48, 68.83, 2.53 |
| clkinv_2 | 64.94, 79.92, 4.50 | 92.61, 98.50, 4.37 | 49.92, 72.64, 4.63 |
| buf_2 | 88.59, 115.09, 1.33 | 127.10, 160.31, 1.28 | 68.08, 86.90, 1.38 |
| buf_4 | 91.69, 127.79, 2.06 | 126.82, 174.23, 2.00 | 70.72, 103.55, 2.12 |
| clkbuf_2 | 89.64, 96.98, 1.71 | 127.65, 133.30, 1.66 | 69.70, 78.09, 1.76 |

inv_4 and inv_6 read as inv_2 and inv_8 in delay (each drives four copies of itself), with 8.23 and 12.35 fF
at tt. tests/test_kitcells.py holds inv_8 to 0.1% at tt and at ss, 85 C.

## Run time

With `m` and `mult`, startup at tt (`/usr/bin/time -v signoff sim signoff/reeve.toml startup --corner tt -j 1
--samples 0`, beside one other simulation) took 582.7 s of user and system time and 23,685 time points, and
printed startup_cm_mv 11.137, first_strobe_us 16.637, common_settle_us 10.563, vbn_settle_us 8.755, and the
gap figures of the kit cells exactly (least gap 3.085 ns, largest 3.715 ns, lead 2.326 ns, strobe lead
0.330 ns). The runs below were made with the first form.

`make -s build`, then `/usr/bin/time -v signoff sim signoff/reeve.toml BENCH --corner tt -j 1 --samples 0`,
on the commit before the merge and on the merge, one ngspice thread each.

| bench | user+system before | after | time points before | after |
|---|---|---|---|---|
| startup | 892.0 s | 597.9 s | 23732 | 24745 |
| seq_gap | 824.8 s | 519.4 s | 4393 | 4502 |

The runs before the merge shared the machine's eight cores with up to five other simulations, and the
runs after it with fewer, which favours the merge. Run again side by side, with at most one other simulation
on the machine, seq_gap took 795.5 s before the merge and 570.3 s after it, with the same figures. The merge
saves 28 to 37% of a run's CPU time although ngspice takes 2 to 4% more time points.

The timing figures of the two benches moved by 11 ps or less, the settle times by 15 ns or less and
startup_cm_mv by 0.03 mV.

| figure | before | after |
|---|---|---|
| startup_cm_mv | 11.116 | 11.148 |
| first_strobe_us | 16.637 | 16.637 |
| common_settle_us | 10.563 | 10.563 |
| common_mean_settle_us | 10.641 | 10.656 |
| vbn_settle_us | 8.755 | 8.755 |
| vbn_mean_settle_us | 8.049 | 8.048 |
| vbp_settle_us | 6.39 | 6.39 |
| vbp_mean_settle_us | 6.402 | 6.401 |
| startup gap_min_ns | 3.085 | 3.074 |
| startup gap_max_ns | 3.715 | 3.719 |
| startup lead_min_ns | 2.326 | 2.32 |
| startup strobe_lead_ns | 0.33 | 0.33 |
| seq_gap gap_min_ns | 2.38 | 2.377 |
| seq_gap gap_max_ns | 4.313 | 4.31 |
| seq_gap lead_min_ns | 1.412 | 1.41 |
| seq_gap strobe_lead_ns | 0.27 | 0.269 |
