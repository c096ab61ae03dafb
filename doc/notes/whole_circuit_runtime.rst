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

Where the time points are
-------------------------

A second scratch copy of the tt filter_step deck, run to 22 us with every net of the timing half and of the
filter saved, shows where the steps fall. Each accepted step from 16.64 to 22 us (about 29 clocks of running)
is given to the net that moved fastest over it, or to quiet when none moved faster than 20 mV/ns:

.. list-table::
   :header-rows: 1

   * - Nets
     - Accepted steps
     - Share
   * - reopen chain (eight cells)
     - 5,063
     - 34.6%
   * - lead chain (seven cells)
     - 3,434
     - 23.5%
   * - switch lines
     - 2,328
     - 15.9%
   * - rest of the window (gates, state clock, CMFB clock gates)
     - 1,613
     - 11.0%
   * - line gates and predrivers
     - 845
     - 5.8%
   * - quiet
     - 758
     - 5.2%
   * - clk and clock_state
     - 595
     - 4.0%

The run accepted 2,731 steps a microsecond. By the time since the rising clk, 262 steps of each clock fell
in the first 8 ns and 187 in the 9 ns after the falling clk, where only the chains move. The OTA's settling
costs almost nothing: fewer than 25 steps in the 80 ns of each phase between the edges. At trtol 1, every
edge of every chain cell takes its own run of short steps: a deck of the buffered clock and seven
clkdlybuf4s50_1 cells took 1,893 steps for six clocks, against about 500 for the buffer alone.

The window now has one loaded delay cell in place of each chain (doc/sequencer.rst). The first running
sample of startup at tt then took 1,578 steps a microsecond instead of 2,742, and the whole startup run 840 s
of one core instead of 1,488 s (``/usr/bin/time`` on ``signoff sim signoff/reeve.toml startup --corner tt -j 1``,
six runs sharing the machine, against one).

filter_step at tt took 60.4 minutes of one core instead of 94.9 (3,624 s, ``signoff sim
benches/whole/reeve_whole.toml filter_step --corner tt -j 1``, beside up to eight other simulations on eight
cores). A copy of the startup deck at tt with Gear integration (``.option method=gear``) was slower: it had
used 1,235 s of one core and not finished when it was stopped, against 922 s for the unchanged copy run beside
it, so the fixture keeps the trapezoidal rule.

What is left is the lines and the rest of the window at each edge, and the cost of a point: the load of about
1,650 transistors (928 in the timing half, 588 in the switches), which no step control changes. Switch
sharing would take the switches from 588 to about 300 transistors. The tolerance is not ours to trade, and the
point count follows from it and from the edges that the timing must have.

The drawn OTA
-------------

Magic extracts the drawn OTA finger by finger, 870 transistors and 50 dummies against some 20 devices in
the schematic. With the OTA, CMFB and bias extracted, startup at tt took 37.3 minutes of one core instead
of 24.8 (``/usr/bin/time`` on ``signoff sim signoff/reeve.toml startup --corner tt -j 1``), and
ota_settle about 14 minutes a corner instead of 1.6. Four such startup runs and four seq_gap runs do not
fit CI's hour on eight cores, so reeve.toml then kept the OTA's schematic. ``make layout`` now merges the
exactly parallel fingers of each drawn cell (doc/layout.rst, Merged fingers), and every bench runs the drawn
OTA, CMFB and bias.

Merged kit cells
----------------

The sequencer's kit cells are simulated with their exactly parallel fingers as one kit device each (note: The
sequencer's kit cells simulate with their parallel fingers merged), which takes the timing half from 928 to 572
devices and the whole sequencer from 1,489 to 1,128, with the kit cells' delays and input capacitance kept
within 0.01% at tt, ss_hot and ff_cold. startup at tt took 582.7 s of one core instead of 892.0 s with the same
gap figures, and seq_gap 570.3 s instead of 795.5 s side by side (``/usr/bin/time`` on ``signoff sim
signoff/reeve.toml BENCH --corner tt -j 1 --samples 0``). ngspice took 2 to 4% more time points, so the saving
comes from the cost of a point.

In a clean-clone CI run with both whole-circuit benches (``.ci/run`` on a fresh clone, the machine to itself),
filter_step took 42.5 to 47.9 minutes a corner from its deck to its last log, the model comparison of its post
script included (75 to 80 s), and filter_ook 54.0 minutes, each on a core of its own beside up to seven other
simulations. The whole run took 65.9 minutes and 361.6 core-minutes. Before the merge
filter_step had taken 57.2 minutes of one core at tt and filter_ook 73.4 minutes, beside up to seven others.

Two other levers were tried. A preset of the CMFB in reset did not shorten the start-up, because the bias took
8.6 to 9.7 us to start (note: A CMFB preset, and the bias start-up that sets the clear). Start-up devices
in the bias brought the output common mode within 5 mV after 4.7 to 5.2 us at the four corners, which the
six-sample clear covers twice but five samples would not, so they would not shorten the clear either; they are
not in the design yet, as their two extra devices moved the mismatch draws of the startup samples onto one beyond
20 mV (note: Start-up of the bias). The clear keeps its 12 us. startup no longer runs at every corner: filter_step prints the common mode at its
first strobe and the gaps over its first running sample, which held the startup rows, and startup keeps its two
mismatch samples at tt. seq_gap stays at every corner, because it judges the sequencer's own transistor decode,
which the whole-circuit benches take from Icarus.

What is left per point is about 1,300 devices (572 in the timing half, 588 in the switches, the rest in the
OTA, CMFB, bias and slicer), so the switches are now the largest group, and sharing them across phases
(Roberts, Snelgrove and Sedra, Section IV) is the next lever.
