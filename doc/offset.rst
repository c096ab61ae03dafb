Offset under mismatch
=====================

The offset budget adds the OTA offset, times its DC gain of 0.013 to the filter
output, to the slicer offset, and holds the sum under 50 mV at 3 sigma. Both
offsets must come from the same mismatch sample, so one deck measures them
together. ``benches/offset/offset.spice`` holds the OTA with its CMFB and bias
in unity feedback, as in clear, and the slicer on the same bias. The DC
operating point gives the OTA's input offset as its differential output. The
slicer's inputs sit at vcm through 1 kohm against the 0.1 V threshold that the
other benches use, and a bisection over single decisions finds the input at
which it flips, to 0.3 mV within +-150 mV. Each decision is a transient of its
own from the operating point, and signoff keeps a sample's mismatch across the
resets. The deck prints ``ota_offset_mv``, ``slicer_offset_mv`` and
``offset_budget_mv``, the last being abs(OTA) x 0.013 + abs(slicer) of that sample.

The specification budgets only the sum. Our split gives the slicer +-45 mV and
the OTA +-10 mV at its input, which is 0.13 mV at the output. The rows judge the
mean plus and minus 3 sigma of 30 samples at tt (seeds 1 to 30).

============== ============== ======= ======= ============== =========
Row            Limit          Mean    Sigma   3-sigma figure Status
============== ============== ======= ======= ============== =========
ota_offset     +-10 mV        0.10    1.23    -3.60 / 3.80   met
slicer_offset  +-45 mV        0.71    11.79   -34.66 / 36.09 met
offset_budget  at most 50 mV  9.25    7.16    30.73          met
============== ============== ======= ======= ============== =========

All figures are from the schematic, from ``signoff sim signoff/reeve.toml
offset --corner tt -j 1``, which took 233.5 s of one core for the 30 samples
(about 7.8 s a sample). The largest single slicer offset was +26.5 mV and the
largest OTA offset +2.2 mV. The slicer's sigma of 11.8 mV is more than three
times the 3.5 mV that its input pairs alone would give, which agrees with the
wrong decisions at +-10 mV seen earlier in ``slicer_decide`` under mismatch, so
the latch devices carry most of it. The OTA adds at most 0.03 mV at the output,
so the budget is the slicer's alone.

Start-up under mismatch
-----------------------

The row ``startup_cm_mismatch`` of signoff/reeve.toml holds the startup bench's
output common mode at the first strobe after clear within 20 mV in every one
of two mismatch samples at tt. Two samples say little about the spread, and
each run takes about 15 minutes of one core, so the row takes only two.

=========== ================ ============================
Run         startup_cm_mv    Output common mode from vcm
=========== ================ ============================
no mismatch 3.849            within 3.85 mV
sample 1    6.409            within 6.41 mV
sample 2    5.356            within 5.36 mV
=========== ================ ============================

The three runs are from ``signoff sim benches/whole/reeve_whole.toml startup
--corner tt --samples 2 -j 3`` (bias and CMFB extracted, OTA schematic, the
window with its loaded delay cells), which took 2636 s of CPU for all three.
The first two samples, on the OTA before its output-stage change, gave 3.573
and 21.300 mV, and the second missed the row; the cause is in the note on
startup_cm under mismatch.
