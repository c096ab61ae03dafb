# Step response 9% above the model

The first whole-circuit filter_step at tt read every output sample after the step about 9% above the eleven-phase model of the capacitor table, 39.9 mV at worst against the 5 mV limit. The model itself agrees with the table's state space to 1e-15 V and has a DC gain of 0.99998, and the network with an ideal amplifier and ideal switches matches it to 0.05 mV, so the netlist connects the table correctly.

## Cause

Two switch effects remained with an ideal amplifier and the real reeve_tgate.

The capacitors of one dump group shared one top plate, and that plate went back to vcm in every sampling phase of the group. A capacitor sampled in phase 6 opens its vcm switch first and its signal-side switch second, and the channel charge of that switch lands on its floating signal plate. When the shared top plate is tied to vcm again in phase 7, that charge stays on the capacitor, so bottom-plate sampling holds only for the last sampling phase of each group. The injected charge follows the sampled voltage by about 25 fF per switch unit at tt (half the gate area of the NMOS and PMOS times Cox), which adds 2% to 50% to the 26 capacitors that are not sampled last in their group. The model with this extra capacitance reproduces the transistor samples to 1.3 mV.

The short across C6 in phases 1 to 5 left the charge of the switch capacitance on both plates of C6, and phase 11 moved it onto C6 as about 29 fF times the previous output. This read 0.9% low.

## Fix

Capacitors of a dump group that sample in the same phase now share a top plate of their own, with its vcm switch, and reach the group's top plate through a switch on the group's dump line. The summing node keeps one switch per group, 20 units per side. The short across C6 became two switches that take both plates to vcm.

| Diagnostic deck at tt (not kept: the committed network with PWL switch lines, 2 ns gap, 24 samples) | Worst error | Gain against the model |
|---|---|---|
| Netlist as committed | 39.0 mV | 1.078 |
| Ideal amplifier, real switches | 41.2 mV | 1.082 |
| Ideal amplifier, ideal signal-side sampling switches | 6.0 mV | 0.995 |
| Ideal amplifier and switches | 0.05 mV | 1.000 |
| Sampling top plates split, ideal amplifier | 4.1 mV | 0.991 |
| Sampling top plates split, ideal amplifier, ideal C6 switches | 0.07 mV | 1.000 |
| Sampling top plates split, C6 to vcm, all transistors | 1.1 mV | 0.998 |

The last 1.1 mV is finite OTA gain. The model with a gain of 3,700 matches the transistor samples to 0.06 mV.

The series switch lengthens the dump path. Its Elmore time constant with the generator's counts is up to 7.8 ns at ss_cold against the 5 ns rule for a single switch pair, so ota_settle is to be rerun with the series switch before the counts are trusted.
