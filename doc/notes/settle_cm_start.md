# ota_settle's common mode far below vcm before the update edge

With the folding sources above the tail, the first runs of ota_settle on the extracted OTA, CMFB and bias
(`signoff sim signoff/reeve.toml ota_settle ota_loop -j 2`) printed cm_cm2_p9_mv of -13.4, -8.9, -19.3 and
-17.3 mV at tt, ss_cold, ss_hot and ff_cold, so the output common mode stood below vcm as cm2 opened, by up to
19.3 mV against the 20 mV of the new row ota_cm_cm2. The same runs put the common mode 26 to 37 mV below vcm
just before the update edge (cm_before_p9 0.863 V at ss_hot), so the step itself had moved it up, not down.

## Cause

A scratch copy of the ss_hot deck that printed the common mode of the phase 9 copy through the reset gave
0.985 V at the operating point, 0.771 V at 5 ns, 0.693 V at 20 ns, 0.726 V at 100 ns, 0.801 V at 600 ns and
0.863 V at 1449 ns, 4.5 ns before the edge. Two things in the bench set this start:

- The reset source started low and rose in the first nanosecond, so the operating point was solved with the
  reset's switches open, and closing them then moved every preset capacitor at once.
- cm2 first closed at 2.5 ns, before any cm1, so the refresh capacitors carried their charge from the operating
  point, not vcm - vref, onto the outputs and cmc.

The switched-capacitor CMFB then pulls the common mode back by a fraction of its error each clock period, with
a time constant of about 0.7 us in those readings, so the eight clock periods before the edge were too few. In
the filter the six-sample clear gives it 66 periods.

## Fix

The reset now stands from the operating point on and falls at the same instant as before, and cm2 first closes
in the second clock period, after cm1 has charged the refresh capacitors (python/reeve/otabench.py, clock lines).
The same scratch copy with both changes gave 0.897 V at the operating point, 0.869 V at 50 ns, 0.894 V at 600 ns
and 0.889 V at 1449 ns, 11 mV below vcm before the edge, where the CMFB's own balance puts it (cmc 5 to 7 mV
below vbn over the corners, OTA, CMFB and bias, Headroom). The figures of the corrected deck are in the OTA
document (Benches and Results).
