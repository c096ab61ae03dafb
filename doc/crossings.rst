Crossings
=========

The sign-off corners run the slow process at the lowest supply and the fast
process cold at the highest, with the passives following the transistors. The
crossings pair them the other way, and each block's shortest bench runs at them once, outside
CI, from ``benches/crossings/reeve_crossings.toml``. That file has its own
corners and holds the same benches to the sign-off rows, so the locked corners
stay as they are. The block benches take the reference current from the
parameter ``iref`` (10 uA unless a corner sets it), which the last four
crossings move by 10%.

====================== ======= ====== ======== ===== =========
Crossing               Process Supply Temp     res,  iref
                                      (C)      cap
====================== ======= ====== ======== ===== =========
ss_cold_1v98           ss      1.98 V -20      high  10 uA
ff_hot_1v62            ff      1.62 V 85       low   10 uA
ff_cold_passives_high  ff      1.98 V -20      high  10 uA
ss_hot_passives_low    ss      1.62 V 85       low   10 uA
tt_iref9               tt      1.8 V  27       typ.  9 uA
tt_iref11              tt      1.8 V  27       typ.  11 uA
ss_hot_iref9           ss      1.62 V 85       high  9 uA
ff_cold_iref11         ff      1.98 V -20      low   11 uA
====================== ======= ====== ======== ===== =========

``make crossings`` runs ota_loop, ota_settle, tgate_ron and slicer_decide at
every crossing on two cores. seq_gap takes about 15 minutes a corner and only
process, supply and temperature move its gates, so it runs at the first two
crossings alone (``make crossings CROSSING_BENCHES=seq_gap
CROSSING_CORNERS=ss_cold_1v98,ff_hot_1v62``).

Results
-------

The block figures below are from the schematic of the OTA after its output-stage change, with the
bias and CMFB as committed, from ``make crossings`` (``signoff sim
benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 2``), which took 1109 s of CPU (user and system) for the 32 runs. The limits are
those of the sign-off rows. tgate_ron is held to the 1464 ohm a unit that the
switch widths were sized from, and slicer_decide to no wrong decision.

====================== ======== ======== ====== ====== ======= ====== ====== ========
Crossing               settle   cm shift pm     cm pm  gain    Ron    errors delay
                       (ns)     (mV)     (deg)  (deg)  (dB)    (ohm)         (ns)
====================== ======== ======== ====== ====== ======= ====== ====== ========
Limit                  160      20       60     45     66      1464   0
ss_cold_1v98           63.05    7.57     68.60  89.67  73.06   486    0      5.57
ff_hot_1v62            440.52   6.43     70.05  86.47  66.92   525    0      5.01
ff_cold_passives_high  57.94    3.54     69.38  90.28  73.94   282    0      4.79
ss_hot_passives_low    59.82    1.98     67.05  86.14  67.39   893    0      5.76
tt_iref9               63.20    4.24     69.86  87.25  72.71   499    0      5.61
tt_iref11              51.79    2.88     69.36  88.31  72.85   499    0      4.86
ss_hot_iref9           78.90    4.74     71.11  87.69  67.87   893    0      6.19
ff_cold_iref11         43.47    4.56     68.45  88.03  74.20   282    0      4.47
====================== ======== ======== ====== ====== ======= ====== ====== ========

One row misses. Settling at ff_hot_1v62 is 440.52 ns, because an off clear
switch leaks about 4 nA into the summing node when the output stands 0.24 V
below the supply, and the output then creeps out of the 0.1% band (see the
note on settling at ff, 85 C and 1.62 V). Every other figure holds at every
crossing. The OTA before its output-stage change also missed the gain at the
three hot crossings (52.29, 53.28 and 56.46 dB at ff_hot_1v62,
ss_hot_passives_low and ss_hot_iref9, in the first run of the same command);
the new output stage gives 66.92, 67.39 and 67.87 dB there.

seq_gap met its rows at both of its crossings with the loaded delay cells of
the window, from ``make crossings CROSSING_BENCHES=seq_gap
CROSSING_CORNERS=ss_cold_1v98,ff_hot_1v62`` (1692 s of CPU for the two runs,
beside six other simulations). The delay chains before them gave a least gap
of 1.742 and 2.151 ns there.

============= ======== ======== ========== ============
Crossing      Least    Largest  Least      Strobe
              gap (ns) gap (ns) lead (ns)  lead (ns)
============= ======== ======== ========== ============
Limit         1        8        0.5        0
ss_cold_1v98  2.888    4.965    1.678      0.269
ff_hot_1v62   1.822    3.866    1.271      0.259
============= ======== ======== ========== ============
Crossing      Least    Largest  Least      Strobe
              gap (ns) gap (ns) lead (ns)  lead (ns)
============= ======== ======== ========== ============
Limit         1        8        0.5        0
ss_cold_1v98  1.742    3.808    1.163      0.269
ff_hot_1v62   2.151    4.191    1.619      0.265
============= ======== ======== ========== ============
