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
every crossing on two cores. seq_gap takes about 30 minutes a corner and only
process, supply and temperature move its gates, so it runs at the first two
crossings alone (``make crossings CROSSING_BENCHES=seq_gap
CROSSING_CORNERS=ss_cold_1v98,ff_hot_1v62``).

Results
-------

The block figures below are from the schematic, from ``signoff sim
benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 1``, which took 1079 s of CPU (user and system) for the 32 runs. The limits are
those of the sign-off rows. tgate_ron is held to the 1464 ohm a unit that the
switch widths were sized from, and slicer_decide to no wrong decision.

====================== ======== ======== ====== ====== ======= ====== ====== ========
Crossing               settle   cm shift pm     cm pm  gain    Ron    errors delay
                       (ns)     (mV)     (deg)  (deg)  (dB)    (ohm)         (ns)
====================== ======== ======== ====== ====== ======= ====== ====== ========
Limit                  160      20       60     45     66      1464   0
ss_cold_1v98           61.74    1.85     76.90  85.58  70.08   486    0      5.64
ff_hot_1v62            432.61   5.99     76.34  86.76  52.29   525    0      5.08
ff_cold_passives_high  56.00    0.64     77.84  84.96  69.55   282    0      4.85
ss_hot_passives_low    52.45    6.18     74.55  87.01  53.28   893    0      5.84
tt_iref9               61.04    1.55     76.66  85.82  68.95   499    0      5.67
tt_iref11              52.60    1.96     76.82  86.32  68.56   499    0      4.92
ss_hot_iref9           70.64    5.01     76.12  86.34  56.46   893    0      6.27
ff_cold_iref11         41.95    0.44     76.51  85.83  69.72   282    0      4.53
====================== ======== ======== ====== ====== ======= ====== ====== ========

Two rows miss. Settling at ff_hot_1v62 is 432.61 ns, because an off clear
switch leaks about 4 nA into the summing node when the output stands 0.24 V
below the supply, and the output then creeps out of the 0.1% band (see the
note on settling at ff, 85 C and 1.62 V). The gain misses 66 dB at the three
hot crossings, as it does at ss_hot, where the sign-off row does not judge it.
Every other figure holds at every crossing.

seq_gap met its rows at both of its crossings, from ``signoff sim
benches/crossings/reeve_crossings.toml seq_gap -j 1 --corner
ss_cold_1v98,ff_hot_1v62`` (2832 s of CPU for the two runs).

============= ======== ======== ========== ============
Crossing      Least    Largest  Least      Strobe
              gap (ns) gap (ns) lead (ns)  lead (ns)
============= ======== ======== ========== ============
Limit         1        8        0.5        0
ss_cold_1v98  1.742    3.808    1.163      0.269
ff_hot_1v62   2.151    4.191    1.619      0.265
============= ======== ======== ========== ============
