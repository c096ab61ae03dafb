OTA gain fell to 53 dB at ss_hot at the swing limits
====================================================

With the outputs at vcm +- 0.3 V per side, ota_loop gave 68.81, 66.27, 53.27 and 69.60 dB at tt,
ss_cold, ss_hot and ff_cold. The gain row was judged at ss_cold only, but the 0.4 V input step drives
x5 to 0.33 V per side, so the floor must hold at +- 0.35 V at every corner. A DC and 10 kHz AC deck of
one OTA and its bias, run outside signoff with the outputs held at +- 0.35 V, gave 47 dB at ss_hot.

Cause
-----

At 1.25 V out and 1.62 V the folding source and the PMOS cascode share 0.37 V. With the previous bias
the source took 0.27 V and the cascode 0.09 V, below its Vdsat of 0.14 V at 85 C, so the cascode's gds
rose to 590 uS and that side lost its output resistance. A PMOS of this process needs about 0.25 V
at ss_hot before its gds settles, so moving ``vbcp`` alone cannot fix it. Because the CMFB holds the two
outputs symmetric, the differential gain follows the lower of the two output resistances, so the low
side cannot make up for the high side.

Fix
---

We lowered the current density of both PMOS devices and split the 0.37 V where the gain peaks. The
output branch went from about 105 to 75 uA, less than half of the tail, and the folding sources from
132 to 244 fingers at about 195 uA. The PMOS cascodes went from 135/0.5 to 405/0.5, and ``vbcp`` now
leaves 0.20 V on the source and 0.17 V on the cascode at ss_hot. The input pair went from 40/0.5 to
200/0.5 and the tail from 22 to 24 units, for 2.2 mS of input gm at ss_hot. The NMOS cascodes went to
160/2 with ``vbcn`` from a shorter diode, because they sit off the signal path.

The wider devices load the folding and summing nodes, and the clear configuration fell to 52 degrees
at ss_cold in ``signoff sim signoff/reeve.toml ota_loop --corner ss_cold``. A 1.5 kohm res_high_po
resistor in series with each compensation capacitor, then 1.2 pF, put a zero near that crossover and
brought it back to 66.4 degrees. Making the compensation capacitor 3.2 pF alone also gave 65 degrees,
but ota_settle then took 103 ns at ss_hot, so we did not use it.

The same command at every corner then gave 72.80, 69.92, 67.33 and 74.06 dB at +- 0.35 V per side, and
pm_deg of 69.4, 66.4, 70.5 and 68.3 degrees. ota_settle gives 57.1, 66.3, 72.0 and 47.8 ns, because
the falling side now slews at the 75 uA branch. The same ss_hot deck with the previous cells, run in
ngspice outside signoff, gave 65.3 ns.
