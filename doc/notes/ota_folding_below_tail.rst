Folding sources below the tail cut the PMOS cascodes off
=========================================================

With the previous sizes each PMOS folding source of ``reeve_ota`` carried about
195 uA against a tail of about 240 uA, 0.81 of the tail at every corner, and
each output branch 75 uA. A step that steers the whole tail into one input
device then asks more of that side's folding source than it gives.

Failing case
------------

We ran a copy of the ``ota_settle`` deck outside the repository, with each
case started and ended at the filter's own levels rather than at ``vcm``
(phase 8 from -0.362 to +0.348 V and phase 9 from -0.483 to +0.487 V, the
largest passband-sine jumps into those phases). The copy probes both folding
nodes, the PMOS cascode currents and the output common mode when ``cm2`` opens
in the phase's first clock period.

At ss_hot the folding node of the driven side fell from 1.419 V to 0.49 V in
phase 9 and to 0.78 V in phase 8. The PMOS cascode above it carried no current
for part of the slew, and the output common mode had risen by 47 mV when
``cm2`` opened, which the refresh capacitors then sample into ``cmc``. At
ss_cold the node fell to 0.60 V and the common mode rose by 37 mV. The same
deck with no step shows about 9 mV of common-mode rise from the bench itself,
because the sampled capacitors are dumped at ``vcm`` and the outputs sit below
it.

Cause
-----

The driven input device takes the whole tail, 240 uA, where its folding source
gives only 195 uA. The PMOS cascode cuts off, and the folding node falls until
the input device leaves saturation. That side's output then falls at the sink
current of 75 uA while the other output rises at about 120 uA, so the output
common mode moves with every large step, and the folding node has to be charged
back before that side settles.

Fix
---

Each folding source now carries more than the whole tail at every corner, with
a margin of about 10%. With a branch current b and a tail T, a source carries
T/2 + b, so b must exceed T/2. The tail stays at 24 units of 8/2 (240 uA), each
source went from 244 to 676 fingers of 3.5/1 (270 uA) and each branch to
150 uA. Both outputs now slew at 120 uA, and the cascode above the driven side
keeps about 25 uA.

The larger branch halves the resistance at the outputs for the same densities,
and the larger source current lowers the folding node's resistance, which at the
old densities cost about 2 dB of gain at ss_hot and the swing limits. Three
changes bring it back. The folding sources run at half their former finger
current (the bias's PMOS diode and every mirror on ``vbp`` have twice their
fingers), the input devices are 360/0.6 instead of 200/0.5, and the NMOS
cascodes are 480/4 instead of 160/2. The PMOS cascodes are 787.5/0.5, at their
former density, and the sinks 48/2 fixed and 76/2 under ``cmc``.

A smaller tail was tried first. With 160 uA of tail, 176 uA in each source and
the former input pair, the gain held, but phase 9 settled in 96 ns at ss_hot,
because the input gm fell with the tail. A clamp on the folding nodes was not
used, because it would hold the node up but leave the cascode off, so the
outputs would still slew at 75 and 120 uA and the common mode would still move.

Runs
----

The operating point is from the DC deck of the OTA document (Headroom), with the
outputs at 1.25 and 0.55 V.

===================================== ======= ======= ======= =======
Operating point                       tt      ss_cold ss_hot  ff_cold
===================================== ======= ======= ======= =======
Tail (uA)                             245     226     238     254
Folding source (uA)                   273     252     267     281
Source over tail                      1.114   1.113   1.124   1.104
Branch (uA)                           151     139     148     153
Source over tail, previous sizes      0.806   0.806   0.814   0.798
===================================== ======= ======= ======= =======

The deck copy at the filter's levels gave the following at the two slow corners, previous sizes
first. It was not run at tt and ff_cold.

===================================== ============= =============
Figure                                ss_cold       ss_hot
===================================== ============= =============
Lowest folding node (V)               0.60, 1.38    0.49, 1.30
Least PMOS cascode current (uA)       0, 26         0, 28
Common-mode rise at cm2, p9 (mV)      37.5, 5.5     47.4, 17.0
settle_p9_ns                          48.5, 42.7    51.2, 51.3
===================================== ============= =============

``signoff sim signoff/reeve.toml BENCH --corner C -j 1`` on the new sizes, on the OTA's schematic
and the bench before ``ota_settle`` ran between real levels, gave the rows below, previous figures
in brackets.

============ ================ ================ ================ ================
Row          tt               ss_cold          ss_hot           ff_cold
============ ================ ================ ================ ================
ota_settle   56.1 (57.2) ns   56.2 (65.6) ns   69.7 (70.6) ns   46.0 (48.5) ns
ota_cm_shift 3.75 (8.32) mV   1.07 (6.30) mV   4.06 (4.39) mV   0.54 (4.67) mV
ota_pm       75.1 (69.8) deg  72.8 (67.0) deg  75.7 (71.0) deg  74.5 (68.5) deg
ota_cm_pm    72.3 (88.3) deg  72.9 (90.0) deg  71.7 (88.8) deg  73.6 (87.9) deg
ota_gain     72.25 (72.78) dB 69.77 (69.78) dB 67.22 (67.37) dB 73.67 (74.15) dB
============ ================ ================ ================ ================

``signoff run signoff/reeve_ota.toml -j 2`` passes with core_pm 69.7, 66.5,
69.8 and 69.4 degrees at tt, ss_cold, ss_hot and ff_cold (63.1 at ss_cold
before). The OTA core draws 546 uA at tt instead of 392 uA. The drawn OTA
grew from 16,962 to 34,183 um2, with the folding sources in 16 rows, the NMOS
cascodes in six and the PMOS cascodes in four.

On the extracted and merged OTA, CMFB and bias, with ``ota_settle`` between the real levels and its
reset at the operating point, every OTA row holds at every corner, and the folding node falls by
82 to 107 mV (OTA, CMFB and bias, Results).
