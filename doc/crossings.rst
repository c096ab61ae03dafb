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

The block figures below are on the OTA with 3.2 pF of compensation and the four-unit clear
switch, with the OTA, CMFB and bias extracted from their layouts and merged (Layout, Merged
fingers). The limits are those of the sign-off rows, and the margin is measured by double
injection (OTA, CMFB and bias, Benches). tgate_ron is held to the 1464 ohm a unit that the switch
widths were sized from, and slicer_decide to no wrong decision. The loop and settling columns are
from ``make crossings CROSSING_BENCHES="ota_loop ota_settle" CROSSING_CORES=8``, which took 1081 s
of CPU (user and system) for its 16 runs. The switch and slicer columns are from an earlier ``make
crossings`` (``signoff sim benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 2``), since neither bench holds the OTA.

====================== ======== ======== ====== ====== ======= ====== ====== ========
Crossing               settle   cm shift pm     cm pm  gain    Ron    errors delay
                       (ns)     (mV)     (deg)  (deg)  (dB)    (ohm)         (ns)
====================== ======== ======== ====== ====== ======= ====== ====== ========
Limit                  160      20       60     45     66      1464   0
ss_cold_1v98           64.30    2.61     70.69  83.22  71.79   486    0      5.37
ff_hot_1v62            58.90    1.20     68.80  81.79  66.71   525    0      4.78
ff_cold_passives_high  61.05    2.23     71.26  84.70  72.48   282    0      4.64
ss_hot_passives_low    60.52    1.00     66.05  80.47  67.02   893    0      5.52
tt_iref9               65.88    2.98     70.49  81.63  71.11   499    0      5.41
tt_iref11              55.95    2.99     70.11  82.47  71.58   499    0      4.67
ss_hot_iref9           79.20    0.49     71.58  81.28  67.06   893    0      5.94
ff_cold_iref11         46.88    2.56     68.77  83.30  73.11   282    0      4.32
====================== ======== ======== ====== ====== ======= ====== ====== ========

Every figure holds at every crossing. The margin is lowest at ss_hot_passives_low, 6.0 degrees
above the row, and the gain at ff_hot_1v62, 0.7 dB above it. ss_hot_iref9 settles slowest, with
10% less reference current, in 79.20 ns. An earlier ota_settle deck stepped phase 9 from zero to
0.969 V, past the filter's range, and settled in 440.52 ns at ff_hot_1v62, because the bench's own
off switches from the high output to the summing node leaked about 4 nA there (see the note on
settling at ff, 85 C and 1.62 V). The OTA before its output-stage change also missed the gain at the
three hot crossings (52.29, 53.28 and 56.46 dB at ff_hot_1v62, ss_hot_passives_low and
ss_hot_iref9).

The same ota_settle run gave the figures below. The cm2 and folding-drop columns are held by the
rows ``ota_cm_cm2`` (20 mV) and ``ota_fold_drop`` (200 mV) of the crossings configuration, as in
the sign-off (OTA, CMFB and bias, Common mode and folding nodes). Phase 9 sets every worst case.
The cm2 column is the output common mode against ``vcm`` as ``cm2`` opens in the update phase,
below ``vcm`` at every crossing. The held integrator is C5 at 0.661 V, the largest level of any
state, with every switch of the filter on its plates off.

====================== ======== ======== ======== ======== ======== ============
Crossing               settle   settle   cm2      fold     fold     hold drift
                       p8 (ns)  p9 (ns)  (mV)     low (V)  drop     (mV/us)
                                                           (mV)
====================== ======== ======== ======== ======== ======== ============
Limit                                    20                200
ss_cold_1v98           57.86    64.30    11.4     1.728    95       0.0004
ff_hot_1v62            53.86    58.90    9.3      1.291    117      0.0217
ff_cold_passives_high  55.22    61.05    10.1     1.721    92       0.0004
ss_hot_passives_low    54.98    60.52    7.4      1.311    108      0.0007
tt_iref9               59.63    65.88    8.7      1.520    99       0.0005
tt_iref11              50.88    55.95    8.6      1.512    99       0.0005
ss_hot_iref9           72.51    79.20    6.2      1.310    114      0.0005
ff_cold_iref11         42.28    46.88    12.2     1.721    88       0.0006
====================== ======== ======== ======== ======== ======== ============

The integrator held at the largest real level drifts by 0.0217 mV a microsecond at ff_hot_1v62
(ff, 85 C, 1.62 V), where the filter's off LVT switches leak most, about 0.04 mV over the 2 us of
one sample, and by less than 0.001 mV a microsecond at every other crossing. The folding node
falls by 88 to 117 mV. With the folding sources below the tail the same deck, before its reset
change, read 694 to 892 mV there and the common mode up to 36.5 mV from ``vcm`` as ``cm2`` opened.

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
