# The sequencer's kit cells simulate with their parallel fingers merged

The kit's SPICE library writes every finger of a standard cell as a transistor of its own, so inv_8 is 16
devices and buf_4 is 10. `make rtl` now writes the sequencer's netlists with copies of the kit cells in
which each set of exactly parallel fingers is one device (same model, gate and body net, the same two
diffusion nets in either order, the same w and l), with w the sum and nf the count, as for the OTA's drawn
fingers. Everything else in a cell stays as the kit writes it. The copies are named `reeve_hd__` and the
kit cell's suffix, because signoff supplies the kit's cells to every deck and drops a deck's own copies of
them. A cell with nothing to merge keeps the kit's name. This is for simulation only, and the synthesized
Verilog and the kit cells that a layout would place do not change.

Nine cell types have parallel fingers: inv_2, inv_4, inv_6 and inv_8 become 2 devices (from 4, 8, 12 and
16), clkinv_1 and clkinv_2 become 2 (from 3 and 5), and buf_2, buf_4 and clkbuf_2 become 4 (from 6, 10 and
6). The flops, gates and delay cells have none. The timing half `reeve_sequencer_drive` goes from 928 to 572
devices and the whole sequencer from 1489 to 1128. The netlist's first line gives both counts.

## Junction geometry

The kit's cell netlists give no `as`, `ad`, `ps` or `pd`, and the kit's MOS wrappers pass 0 for each. With
`ngbehavior=hsa`, which every signoff deck sets, ngspice treats these zeros as not given and BSIM4 computes
the junctions from w and nf. The kit's models set `dmcg` and `dmdg` to 0, and `dmci` follows `dmcg`, so the
computed areas are zero whatever nf is, and only the gate-edge sidewall, which scales with the total width, is left. An 8-finger
nfet of 5.2 um at 0.9 V on its drain showed `capbd` 0.729 fF and `capbs` 1.239 fF at tt, exactly eight times
the 0.65 um finger's. The same hsa setting bins the merged device by the finger width w/nf, so it uses the
finger's model card (nshort_model.40 for both), where ngspice's default would bin it by the total width
(nshort_model.16). The copies therefore carry no junction areas. Explicit areas would add bottom and
sidewall capacitance that the kit cells do not have, and 1 um2 and 1 um on each side of the same 8-finger
device raised its drain capacitance 2.3 times.

## Equivalence

`python3 -m reeve.kitcells CELL ...` with a corner's signoff variables runs one small deck per cell, with
the kit cell and its copy side by side, each driven by 100 ps ramps and loaded by four kit copies of the
same cell. It prints the 50% delay for a rising and a falling input and the input capacitance from the
charge that the ramp delivers, with the copy's error against the kit cell.

| cell | tt rise | tt fall | tt cin | ss_hot rise | ss_hot fall | ss_hot cin | ff_cold rise | ff_cold fall | ff_cold cin |
|---|---|---|---|---|---|---|---|---|---|
| inv_2 | -0.00% | +0.19% | -0.03% | -1.92% | -1.38% | +0.35% | +1.93% | +1.31% | -0.32% |
| inv_4 | -0.01% | +0.28% | -0.04% | -2.74% | -2.00% | +0.51% | +2.77% | +1.95% | -0.46% |
| inv_6 | -0.01% | +0.31% | -0.04% | -2.99% | -2.21% | +0.56% | +3.03% | +2.16% | -0.51% |
| inv_8 | -0.01% | +0.33% | -0.05% | -3.12% | -2.31% | +0.59% | +3.16% | +2.26% | -0.54% |
| clkinv_1 | -0.00% | +0.21% | -0.05% | +0.02% | -1.50% | +0.31% | -0.04% | +1.44% | -0.33% |
| clkinv_2 | -0.00% | +0.24% | -0.05% | -3.75% | -1.67% | +0.47% | +2.71% | +1.58% | -0.49% |
| buf_2 | +0.08% | -0.02% | +0.00% | -0.49% | -0.67% | -0.00% | +0.48% | +0.49% | -0.00% |
| buf_4 | +0.10% | -0.03% | +0.00% | -0.63% | -0.95% | -0.00% | +0.56% | +0.81% | -0.00% |
| clkbuf_2 | +0.09% | -0.02% | +0.00% | -0.53% | -1.51% | +0.00% | +0.58% | +0.90% | -0.00% |

The kit delays behind these errors are 48.9 and 96.7 ps for inv_8 at tt (rising and falling input), 62.8
and 119.3 ps at ss_hot and 37.5 and 91.3 ps at ff_cold, and the kit's input capacitance of inv_8 is 16.5 fF
at tt.

At tt every copy is within 0.4% of the kit cell. At ss_hot and ff_cold the inverters miss the 1% we aimed
for by up to 3.8%, and the merged cells are faster at ss and slower at ff. The cause is the kit's MOS
wrappers, not the junctions. They scale the corner's threshold shift (`sw_vth0_*`) by narrow-width factors of
the device's w, such as `(0.035*7/w+0.965)`, and w is the total width of all fingers. A 0.65 um nfet finger
at ss_hot gets a `delvto` of 45 mV, and the 8-finger device of 5.2 um gets 23 mV. The pfet_01v8_hvt
fingers of inv_8 get -75 mV, and their merged device -61 mV. With the two `sw_vth0` parameters set to 0 on top of the ss_hot and ff_cold
headers, inv_8 and clkinv_2 came back within 0.34% at both corners. The wrappers take no other instance
parameter that reaches `delvto`, so a copy with w summed and nf counted cannot carry the finger's threshold
shift. The remaining 0.2 to 0.3% at tt on the falling input is the pfet's own `4e-4/(l*w)` term.

The same scaling holds for every multi-finger device that the project writes with nf, the schematics' and
the OTA's merged fingers included. Under mismatch, the nfet wrapper also scales its random threshold term by
the same factors, so a merged nfet draws about half the sigma of its fingers' average (factors of 1.08
against 2.11 for the inv_8 nfet). The pfet's random term is outside those factors and matches.

## Run time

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
