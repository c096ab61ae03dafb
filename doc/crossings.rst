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
bias and CMFB as committed. The limits are those of the sign-off rows. tgate_ron is held to the
1464 ohm a unit that the switch widths were sized from, and slicer_decide to no wrong decision. The
loop, switch and slicer columns are from ``make crossings`` (``signoff sim
benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron slicer_decide -j 2``), which
took 1109 s of CPU (user and system) for the 32 runs. The settle and cm shift columns are from the
ota_settle deck that runs each phase between the levels of its largest real jump (OTA, CMFB and
bias, Benches), from ``signoff sim benches/crossings/reeve_crossings.toml ota_settle -j 2 --out
build/signoff/crossings_settle``, which took 1156 s of CPU for its 8 runs.

====================== ======== ======== ====== ====== ======= ====== ====== ========
Crossing               settle   cm shift pm     cm pm  gain    Ron    errors delay
                       (ns)     (mV)     (deg)  (deg)  (dB)    (ohm)         (ns)
====================== ======== ======== ====== ====== ======= ====== ====== ========
Limit                  160      20       60     45     66      1464   0
ss_cold_1v98           47.38    1.36     68.60  89.67  73.06   486    0      5.57
ff_hot_1v62            40.02    0.42     70.05  86.47  66.92   525    0      5.01
ff_cold_passives_high  41.88    2.91     69.38  90.28  73.94   282    0      4.79
ss_hot_passives_low    43.92    1.84     67.05  86.14  67.39   893    0      5.76
tt_iref9               47.69    2.64     69.86  87.25  72.71   499    0      5.61
tt_iref11              38.81    2.31     69.36  88.31  72.85   499    0      4.86
ss_hot_iref9           56.60    0.87     71.11  87.69  67.87   893    0      6.19
ff_cold_iref11         32.42    4.39     68.45  88.03  74.20   282    0      4.47
====================== ======== ======== ====== ====== ======= ====== ====== ========

Every figure holds at every crossing. The earlier ota_settle deck stepped phase 9 from zero to
0.969 V, past the filter's range, and settled in 440.52 ns at ff_hot_1v62, because the bench's own
off switches from the high output to the summing node leaked about 4 nA there (see the note on
settling at ff, 85 C and 1.62 V). The OTA before its output-stage change also missed the gain at the
three hot crossings (52.29, 53.28 and 56.46 dB at ff_hot_1v62, ss_hot_passives_low and
ss_hot_iref9, in the first run of the same command). The new output stage gives 66.92, 67.39 and
67.87 dB there.

The same ota_settle run gave the figures below, which have no rows. Phase 9 sets every worst case.
The cm2 column is the output common mode against ``vcm`` as ``cm2`` opens in the update phase,
above ``vcm`` at every crossing. The held integrator is C5 at 0.661 V with every switch of the
filter on its plates off.

====================== ======== ======== ======== ======== ======== ============
Crossing               settle   settle   cm2      fold     fold     hold drift
                       p8 (ns)  p9 (ns)  (mV)     low (V)  drop     (mV/us)
                                                           (mV)
====================== ======== ======== ======== ======== ======== ============
ss_cold_1v98           37.54    47.38    30.6     0.945    868      0.0005
ff_hot_1v62            32.20    40.02    16.9     0.507    890      0.0219
ff_cold_passives_high  30.65    41.88    28.5     0.921    875      0.0005
ss_hot_passives_low    34.89    43.92    19.6     0.645    767      0.0009
tt_iref9               37.29    47.69    23.8     0.802    801      0.0006
tt_iref11              28.29    38.81    29.9     0.809    785      0.0006
ss_hot_iref9           38.75    56.60    16.8     0.525    892      0.0007
ff_cold_iref11         24.95    32.42    36.5     1.098    694      0.0007
====================== ======== ======== ======== ======== ======== ============

The held integrator drifts by 0.022 mV a microsecond at ff_hot_1v62, where the filter's off LVT
switches leak most, and by less than 0.001 mV a microsecond at every other crossing. The folding
node falls by 0.7 to 0.9 V in phase 9 and the common mode stands up to 36.5 mV from ``vcm`` as
``cm2`` opens, because the tail carries more than a folding source (240 against 195 uA).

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

The delay chains before them gave these figures with the same command.

============= ======== ======== ========== ============
Crossing      Least    Largest  Least      Strobe
              gap (ns) gap (ns) lead (ns)  lead (ns)
============= ======== ======== ========== ============
Limit         1        8        0.5        0
ss_cold_1v98  1.742    3.808    1.163      0.269
ff_hot_1v62   2.151    4.191    1.619      0.265
============= ======== ======== ========== ============
