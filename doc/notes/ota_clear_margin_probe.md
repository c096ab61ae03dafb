# Clear configuration's margin read by voltage injection

ota_loop and ota_core broke the differential loop at the OTA gates with a voltage source alone, and the
clear configuration (C1 shorted by its clear switch, feedback factor 1) read 67.4 to 70.3 degrees on the
extracted OTA, so ota_pm and core_pm passed. The same decks measured by Tian's double injection, a voltage
and a current probe at each gate with the two sides in antiphase and two AC runs, gave 54.22, 45.82, 52.92
and 54.00 degrees at tt, ss_cold, ss_hot and ff_cold in ota_loop, and 56.08, 47.83 and 54.80 at tt, ss_cold
and ss_hot in ota_core (`signoff sim signoff/reeve.toml ota_loop --corner C -j 1 --samples 0`, and the same
for ota_core in signoff/reeve_ota.toml). The lightest update phase kept 67.6 to 76.3 degrees.

## Cause

Voltage injection reads the loop gain only where the impedance looking back from the break is small
against the impedance looking forward. Behind the probe at each gate the summing node is driven through
the clear path, the two-unit clear switch beside C1's three unit switches in series, 0.63 kohm at ss_cold
from the switch table's unit of 1464 ohm. In front of it the input pair puts about 1.27 pF on each gate,
and the summing node carries 1.8 pF a side in all. That pole, near 140 MHz at ss_cold against a crossover
of 68 MHz, lies in the back path, which the voltage probe at the gate does not load. The compensation had
been sized on the voltage-injection figure, 1.2 pF in series with 1.5 kohm, and above its zero (88 MHz)
the outputs saw little more than the 1.5 kohm, which held the clear crossover at 57 to 85 MHz.

## Fix

Both benches now measure the differential loop by double injection, with nothing on the output pins, the
lightest load that the pins allow. A probe side that is missing or driven in phase leaves the margins
unprinted, and tests/test_loopprobe.py holds the probe to a loop known in closed form.

The circuit was mended at both causes. Scratch runs of ota_loop's clear and lightest update copies on the
extracted OTA, with the compensation devices resized in the extracted netlist, gave these margins in the
clear configuration:

| Clear switch | Compensation | Pins | ss_cold | tt |
|---|---|---|---|---|
| 2 units | 1.2 pF, 1.5 kohm (l = 5.3) | 0.1 pF | 45.8 | 54.2 |
| 8 units | 1.2 pF, 1.5 kohm | 0.1 pF | 55.9 | 58.7 |
| 12 units | 1.2 pF, 1.5 kohm | 0.1 pF | 58.1 | 60.1 |
| 4 units | 2.45 pF (35 um), 0.97 kohm (l = 3) | 0 | 60.3 | 65.1 |
| 4 units | 2.9 pF (38 um), 0.74 kohm (l = 2) | 0 | 64.1 | 68.1 |
| 4 units | 3.2 pF (40 um), 0.74 kohm (l = 2) | 0 | 65.8 | 69.9 |
| 2 units | 4.2 pF (46 um), l = 1.5 | 0 | 67.0 | 73.7 |

The clear switch alone does not reach 60 degrees at tt, and the summing node's switch and wire estimate
in the netlist generator (at most 330 fF a side) leaves room for only two more units, so the clear switch
went to four units (324 fF) and the compensation to 3.2 pF with 0.74 kohm. A shorter zero resistor lowers
the crossover, because above the zero the output sees the resistor, not the capacitor. Compensation
alone would need about 4.2 pF, with slower settling still. The extra capacitance lengthens settling in
the heaviest phase from 42.16, 41.05, 51.01 and 35.15 ns to 60.43, 62.64, 72.51 and 50.63 ns at tt,
ss_cold, ss_hot and ff_cold (ota_settle, extracted), within 160 ns and the stretch of 80 ns. A scratch
deck with all eleven phases and the clear configuration, each a copy of the OTA, CMFB, bias, slicer and
that phase's network as in ota_loop, gave 76.0 degrees or more in every phase at every corner, with 0 and
0.1 pF on the pins, and the clear configuration at most 0.2 degrees lower at 0 pF than at 0.1 pF. The
figures of the committed design are in the OTA document (Results) and the README.
