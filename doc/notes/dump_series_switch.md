# Dump path through two switches at 7.8 ns

## Cause

Since the capacitors sampled in one phase got a top plate of their own (filter_step_excess.md), a dump reaches the summing node through two switches in series on the dump line: the switch of the sampling top plate, then the switch of the dump group's top plate. The generator still sized each of them as if it were a capacitor's only summing-side switch, on the capacitance behind it alone. The group switch carries the charge of every capacitor in the group, though, and the top plate's switch that of every capacitor sampled in that phase. Counting each switch's resistance times all the capacitance it carries, plus the capacitor's own signal-side switch, the worst path was Cc5 in phase 11 at 7.8 ns at ss_cold against the 5 ns rule, and every group of phases 2 to 5 was above 7 ns.

## Fix

The generator now sizes the group switch and the top plates' switches of each group together on that sum (`dump_counts` in `python/reeve/netlist.py`). As for a single capacitor, a unit on the summing node costs four top-plate units, because only the group switch loads the summing node outside its own dump. The top plate's switch to vcm keeps the width of its switch on the dump line. The capacitors' signal-side widths are unchanged.

| Dump group | Units before (group, top plates of phases 6 to 10) | RC before | Units now | RC now |
|---|---|---|---|---|
| phase 1 | 2; 1 1 1 1 1 | 5.97 ns | 2; 2 2 1 1 1 | 4.92 ns |
| phase 2 | 2; 1 1 1 1 1 | 7.50 ns | 3; 2 2 3 1 1 | 5.00 ns |
| phase 3 | 2; 1 1 1 1 1 | 7.35 ns | 3; 1 3 2 2 1 | 4.90 ns |
| phase 4 | 2; 1 1 1 1 1 | 7.75 ns | 3; 1 1 4 2 1 | 4.98 ns |
| phase 5 | 2; 1 1 1 1 1 | 7.77 ns | 3; 1 1 1 3 5 | 4.90 ns |
| phase 11 | 1; 1 (phase 6), 1 (phase 10) | 7.82 ns | 2; 1, 2 | 4.68 ns |

The generator prints the worst path as `dump_series_rc_ns`, 4.998 ns with the unit's 1464 ohm. The summing node went from 20 to 25 units per side, 300 fF by the generator's estimate against its 0.33 pF limit. The dump and vcm lines carry more gate, for example dmp5e went from 14 to 28 units and vcm8e from 10 to 22.

The OTA benches now place the sampled capacitors behind the same pair of switches as the filter. ota_settle at tt settled in 57.35 ns after the change against 57.59 ns before, and ota_loop kept its phase margins (77.1 and 86.3 degrees). Both runs were `signoff sim signoff/reeve.toml ota_settle --corner tt` and `ota_loop --corner tt` on this netlist.
