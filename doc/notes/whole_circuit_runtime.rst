Whole-circuit simulation time
=============================

The first whole-circuit slice (bias, sequencer, filter and OTA at tt, no slicer) took
194 s of transient time for each microsecond, 0.14 s for each time point with 28,695
equations, after about eight minutes of netlist expansion. The filter_step run of about
70 us would have taken close to four hours.

Two causes were found. The sequencer's gate netlist had 482 kit cells, about 4,600
transistors, 266 of them delay cells, seven for each phase line. ngspice's subcircuit
and parameter expansion grows much faster than the transistor count with the kit's
models: 1,000 LVT transistors took 6 s, 2,000 took 41 s and 4,000 took 232 s. Every line
also had its own delayed edges, so the time step was cut at hundreds of distinct
instants in every phase.

The fix is a sequencer whose lines are decoded from a small state and gated by two
shared gap windows, so that every line changes on the same few instants, with far fewer
cells. The rate of the new netlist is in the README.

The leaner sequencer (242 cells, 1,453 transistors) brought the expansion and parsing
down to about 85 s, but the transient still took 27 s for each microsecond. The run then
accepted 1,010 time points in the first microsecond. ``.tran 1n tstop`` caps the largest
step at the 1 ns print step, so ngspice never stepped across the quiet part of a phase.
The whole-circuit decks now give a largest step of 10 ns (``.tran 1n tstop 0 10n``).
The same first microsecond then took 137 time points and 14.5 s on a loaded machine.
Switching edges still force short steps, because the step control keeps its truncation
error limits there.

Where the time of the split deck goes
-------------------------------------

With the phase state in Icarus, the six-sample clear and KLU, filter_step still took 130 to 146 minutes
of one core. ngspice's own accounting (``rusage all``) over the first 12 us of a scratch copy of the tt
deck that signoff wrote (one thread, the run stopped at 12 us) shows where it goes:

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - circuit equations
     - 9,015
   * - accepted and rejected time points
     - 29,790 and 13,531 (31% rejected)
   * - Newton iterations
     - 193,372, 6.5 for each accepted point
   * - transient time
     - 1,177 s
   * - device load
     - 852 s (72%), 4.4 ms an iteration
   * - LU factor and solve
     - 144 s and 35 s
   * - truncation-error control
     - 24 s
   * - expansion and parsing
     - 17 s

Three things multiply. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE
device is present ("Reducing trtol to 1 for xspice 'A' devices"), and the transistor flops of the timing
half need that setting anyway (doc/notes/logic_window_fast_corner.md), so every edge is crossed in short
steps, 2,480 accepted points for each microsecond. Each point takes 6.5 iterations with the rejected
steps counted. And each iteration evaluates every one of about 1,750 transistors (1,024 in the timing
half, 588 in the switches, the rest in the OTA, CMFB, bias and slicer), which is almost all of the time.

To reach 30 minutes for filter_step, the product of the three must fall by about 4.5 times. Switch
sharing would take the switches from 588 to about 300 transistors and the load time by about a sixth.
The tolerance is not ours to trade, and the point count follows from it and from the edges that the
timing must have. We keep filter_step and filter_ook out of CI and record their figures in
signoff/pending (whole_cpu_time).

The drawn OTA
-------------

Magic extracts the drawn OTA finger by finger, 870 transistors and 50 dummies against some 20 devices in
the schematic. With the OTA, CMFB and bias extracted, startup at tt took 37.3 minutes of one core instead
of 24.8 (``/usr/bin/time`` on ``signoff sim signoff/reeve.toml startup --corner tt -j 1``), and
ota_settle about 14 minutes a corner instead of 1.6. Four such startup runs and four seq_gap runs do not
fit CI's hour on eight cores, so reeve.toml keeps the OTA's schematic (signoff/pending, layout_ota_key).
