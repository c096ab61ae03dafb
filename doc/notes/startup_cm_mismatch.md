# startup_cm at 21.3 mV in a mismatch sample

The two-sample run of the startup row under mismatch at tt (`signoff sim signoff/reeve.toml startup
--corner tt -j 1`) gave startup_cm_mv 3.573 for sample 1 and 21.300 for sample 2, against the 20 mV row.
The same run gave 13.270 without mismatch. Signed, the output common mode sat at -3.57, +21.30 and
+13.27 mV from vcm, so mismatch moved it by -16.8 and +8.0 mV.

## Cause

It is the level where the CMFB settles, not its speed. The common mode of both samples settled within
5 mV by 4.56 and 4.74 us (common_settle_us), long before the first strobe at 16.64 us. The switched CMFB
holds cmc minus vbn at the output common mode minus vcm, so the output sits wherever the OTA's current
balance needs cmc, and mismatch in the mirrors of that balance moves it. The offset deck with the
common mode printed (a DC deck of the OTA, CMFB and bias in unity feedback, seeds 1 to 4 at tt) put the
output common mode at -6.81 to +11.91 mV from vcm, 4.26 mV without mismatch, a sigma of 8.4 mV. The
seeds of that deck do not draw the same devices as the startup deck's, so the samples do not pair up.
The clocked refresh adds about 9 mV at tt (13.27 against 4.26 mV), which leaves little room for the
spread.

## Fix

The OTA's output-stage change (doc/notes/ota_gain_swing_hot.rst) moved the CMFB balance about 8 to 9 mV
down, and the bias mirrors grew with it, now drawn and extracted finger by finger. The same two samples on
that circuit (`signoff sim benches/whole/reeve_whole.toml startup --corner tt --samples 2 -j 2`, the bias
and CMFB extracted) gave 6.537 and 5.797 mV, and 4.099 mV without mismatch, within the 20 mV row. Two
samples say little about the spread. With the loaded delay cells of the window each run takes about 15 minutes
of one core, and the row moved into signoff/reeve.toml, so CI judges it: the same command gave 6.409 and
5.356 mV, and 3.849 mV without mismatch.
