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
``offset_budget_mv``, the last being the signed sum of that sample at the
filter output, the slicer offset less 0.013 times the OTA offset. The sign
comes from the unity-feedback offset's effect on the filter output: the
synthesis finds that an OTA offset moves the output by +0.013 times itself, and
the slicer flips where the output less its threshold equals the slicer offset,
so the two add as ``slicer - 0.013 * ota`` (tests/test_offset_deck.py).

The specification budgets only the sum. Our split gives the slicer +-45 mV and
the OTA +-10 mV at its input, which is 0.13 mV at the output. The rows judge the
mean plus and minus 3 sigma of 30 samples (seeds 1 to 30), ota_offset and
slicer_offset at tt and offset_budget at tt, ss_cold and ff_cold. ss_hot is not
run, because each corner costs 30 samples.

The table gives ``signoff sim signoff/reeve.toml offset -j 4`` with the OTA,
CMFB and bias extracted from their layouts and merged, and in brackets the same
command with ``--schematic``.

============== ========== ========= ================== ==================
Row            Limit      Corner    3-sigma range (mV) Sigma (mV)
============== ========== ========= ================== ==================
ota_offset     +-10 mV    tt        -1.52 / 1.77       0.55 (0.42)
                                    (-1.29 / 1.24)
slicer_offset  +-45 mV    tt        -31.40 / 33.44     10.8 (10.7)
                                    (-33.54 / 30.74)
offset_budget  +-50 mV    tt        -31.40 / 33.43     10.8 (10.7)
                                    (-33.54 / 30.74)
offset_budget  +-50 mV    ss_cold   -37.13 / 40.37     12.9 (15.7)
                                    (-48.09 / 46.32)
offset_budget  +-50 mV    ff_cold   -34.05 / 36.46     11.8 (11.1)
                                    (-34.49 / 32.34)
============== ========== ========= ================== ==================

Every row is met. The extracted runs took 789 s of CPU for the 90 samples and
the schematic runs 658 s (user and system, ``/usr/bin/time``, with ``-j 4``
each, side by side). The OTA adds at most 0.02 mV at the output (3 sigma of 1.8 mV at
its input times 0.013), so the budget is the slicer's alone. The worst figure
is on the schematic at ss_cold, where one sample's slicer offset reached
57.6 mV, larger than any on the extracted bias (34.4 mV). The two runs draw
different samples: the same seed gives the same slicer schematic other offsets
in the two (-7.76 against -11.28 mV in the first sample at tt), so the netlist
around it changes the draw. The slicer's sigma of 10.7 to 15.7 mV is three to four times the
3.5 mV that its input pairs alone would give, which agrees with the wrong
decisions at +-10 mV seen earlier in ``slicer_decide`` under mismatch, so the
latch devices (2/0.15 um) carry most of it.

With the folding sources below the tail, the schematic and the sum of
magnitudes that the row then took gave 30.73 mV at tt, about 2.6 sigma of the
real output offset.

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
