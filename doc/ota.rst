OTA, CMFB and bias
==================

``reeve_ota`` is a fully differential folded cascode with an NMOS input pair
(nfet_01v8) and PMOS folding sources (pfet_01v8). Its output common mode is set
through ``cmc``, the gate of half of its output sinks. ``reeve_cmfb`` is the
switched-capacitor common-mode feedback that produces ``cmc`` from the outputs,
and ``reeve_bias`` mirrors a 10 uA reference into the four cascode bias lines
and the slicer's source gate. The filter netlist instantiates the two cells as
``xota`` and ``xcmfb``, joined by ``cmc``, so that a bench can break the
common-mode loop between them.

Operation
---------

The tail carries about 240 uA and each PMOS folding source about 270 uA, so
each output branch carries 150 uA at balance. Each folding source carries 10 to
12% more than the whole tail at every corner. Both come from the one reference,
so the ratio moves by only 2% between corners. When a large step steers the
whole tail into one input device, its folding source still covers that current
and keeps about 25 uA in the PMOS cascode above it. The folding node then
falls by only 82 to 107 mV (Results), and both outputs slew at half the tail,
120 uA, one up and one down, so the output common mode stays where it was. The PMOS cascodes
are wide enough to stay at a low current density, which is what lets them work
in the 0.37 V that is left above an output at 1.25 V at 1.62 V (see Headroom
below).

The input devices sit near gm/ID 19 at ss_hot. Each output sink is split into a
fixed part on ``vbn`` and a part on ``cmc``. A 3.2 pF MIM capacitor in series
with a 0.74 kohm poly resistor from each output to ``vss`` compensates the loop.
The capacitor holds the crossover of the clear configuration near 60 MHz, below
the folding-node pole, and the resistor puts a zero near that crossover. Above
the zero the outputs see the resistor rather than the capacitor, so a longer
resistor would raise the crossover again. In the clear configuration the
summing node is driven through the clear switch, and its 1.8 pF a side (mostly
the input pair's gates) against the switch's on-resistance is a further pole in
the loop. The clear switch is therefore four units wide (Filter synthesis, Network).

``reeve_cmfb`` has a 0.4 pF sense capacitor from each output to ``cmc`` and a
0.1 pF refresh capacitor per side. During ``cm1`` each refresh capacitor is
charged between ``vcm`` and ``vref``, and during ``cm2`` it is placed between its
output and ``cmc``. In steady state ``cmc`` therefore sits at ``vref`` plus the
output common-mode error. The filter ties ``vref`` to ``vbn``, because the
controlled sinks are units of the ``vbn`` mirror and carry 95 uA when their gate
equals ``vbn``. The sink gates put about 1.7 pF on ``cmc``, so ``cmc`` follows
about a third of the output common mode.

============ ==========================================================
Pin          reeve_ota
============ ==========================================================
inp, inn     summing nodes (gates of the input pair)
outp, outn   outputs, outp rises with inp
cmc          gate of the CMFB-controlled sinks
vbn, vbcn    NMOS source and cascode gates
vbp, vbcp    PMOS source and cascode gates
============ ==========================================================

============ ==========================================================
Pin          reeve_cmfb
============ ==========================================================
outp, outn   OTA outputs, sensed
cmc          control voltage produced
vcm          output common-mode target
vref         bias line that ``cmc`` equals at balance (``vbn``)
cm1, cm2     refresh clocks with their complements, from the sequencer
============ ==========================================================

Device sizes
------------

NMOS devices on ``vbn`` use a unit of W/L = 8/2 at 10 uA, and PMOS devices on
``vbp`` a finger of W/L = 3.5/1 at 0.42 uA. Large devices are drawn as fingers of
the unit width, because the kit's binned models change threshold with the finger
width.

=========================== ================ ======== =========================================
Device                      W/L (um)         Fingers  Reason
=========================== ================ ======== =========================================
Input pair xin1, xin2       360/0.6          36       120 uA, gm/ID near 19, low gds at L = 0.6
Tail xtail                  192/2            48       240 uA with its drain at 0.21 to 0.28 V
Folding sources xsrc        2366/1           676      270 uA, 10% over the tail, gds near 50 uS
PMOS cascodes xpcas         787.5/0.5        210      150 uA, Vdsat 0.08 V at ss_hot
NMOS cascodes xncas         480/4            72       150 uA, gm/gds near 105 at 0.25 V
Fixed sinks xfix            48/2             12       60 uA on vbn
CMFB sinks xcmf             76/2             19       95 uA when cmc equals vbn
Compensation xcomp          40 x 40 MIM               3.2 pF per output
Zero resistors xrz          1.41 x 2 poly             0.74 kohm at tt, res_high_po
Sense capacitors            14 x 14 MIM               0.4 pF each
Refresh capacitors          7 x 7 MIM                 0.1 pF each
=========================== ================ ======== =========================================

The folding sources' finger carries half the current it did before, so the
bias's PMOS diode and every mirror on ``vbp`` have twice their former fingers
for the same currents. The NMOS cascode of the ``vbn`` diode in the bias is
five fingers of the OTA's NMOS cascodes at L = 4, so that the diode sits at the
Vds of the sinks and the tail.

The fixed and CMFB sinks carry 75 uA with ``cmc`` 0.3 to 5.4 mV below ``vbn``
over the four corners, so the output common mode sits that much below ``vcm``
in a block bench. It sat 1.9 to 9.0 mV above it with the previous sizes, and the
whole circuit adds about 10 mV upwards from its switch charge (startup_cm was
18.95 mV at ss_hot), so the balance was moved down on purpose. With these sizes
``signoff sim signoff/reeve.toml startup --corner ss_hot -j 1`` gives 5.47 mV,
with the output common mode settled to 5 mV 4.75 us after the supply (3.67 us
as a mean over a clock), in 24.0 min of CPU time. The other corners of that
bench were not run with these sizes.

Headroom
--------

The gain row is judged with the outputs at ``vcm`` and at ``vcm`` plus and
minus 0.35 V per side, at every corner. With the output at 1.25 V and the
supply at 1.62 V, the folding source and the PMOS cascode share 0.37 V. At
ss_hot a PMOS of this process needs about 0.25 V before its gds settles, so
neither device can be fully saturated there. We therefore run both at a low
current density and split the 0.37 V by ``vbcp`` where the product of the
cascode's gm/gds and the folding node's resistance is largest. A wider cascode or
source gains little more and loads the folding node, which costs phase margin
in the clear configuration. A longer PMOS cascode gains more (L = 0.75 gave
1.7 dB at ss_hot) but lost 15 degrees of margin, so it stays at L = 0.5.

Because each folding source must carry more than the tail, the folding node
sees 1.1 times the tail rather than 0.8 times, and at the old densities the gain
at ss_hot would fall by about 2 dB. Three changes hold it. The folding sources
run at half their former finger current, which lowers their Vdsat from 0.10 to
0.085 V at ss_hot. The input devices are L = 0.6, which cuts their gds on the
folding node. The NMOS cascodes are L = 4, which raises the resistance of the
low output. The NMOS cascodes sit off the differential path, so their gate area
costs no differential margin.

The figures below are from a DC and 10 kHz AC deck of one OTA and its bias, with
the outputs held through 1 Gohm networks as in ``ota_loop`` and 0.5 pF from each
output to ``cmc`` in place of the CMFB, run outside signoff on the kit models at
each corner (outputs at 1.25 V and 0.55 V).

======================= ======= ======= ======= =======
Quantity                tt      ss_cold ss_hot  ff_cold
======================= ======= ======= ======= =======
Tail current (uA)       245     226     238     254
Folding source (uA)     273     252     267     281
Source over tail        1.114   1.113   1.124   1.104
Branch (uA)             151     139     148     153
Input gm (mS)           2.66    2.75    2.27    3.06
Folding source Vsd (V)  0.18    0.15    0.20    0.16
PMOS cascode Vsd (V)    0.38    0.23    0.18    0.57
NMOS cascode Vds (V)    0.30    0.31    0.25    0.33
Sinks Vds (V)           0.25    0.24    0.29    0.21
``cmc`` - ``vbn`` (mV)  -6.2    -6.3    -5.3    -7.1
======================= ======= ======= ======= =======

The Vsd of the PMOS devices is given on the high output, and the Vds of the NMOS
devices on the low output. The OTA core draws 546 uA at tt in this deck, against
392 uA with the previous sizes, and the bias 35 uA.

Bias
----

The bench feeds 10 uA into ``iref`` from a current source tied to vdd, and the
current sinks into an NMOS diode of W/L = 4/1. The PMOS diode of ``vbp`` and the
NMOS diode of ``vbn`` are cascoded by devices at the density of the OTA's
cascodes, so they sit at the drain voltages of the sources that they mirror.
The cascode gates come from narrow, long diodes at 2.5 uA. Every branch is
driven from ``iref``, so the cell has no self-biased loop and needs no start-up
circuit.

``vbs`` is the gate of a W/L = 2/1 diode at 5 uA, the same 2.5 uA/um as the
reference diode. A slicer source of W/L = 4/1 on ``vbs`` carries 10 uA.

Benches
-------

Both benches are generated from the capacitor table by
``make ota-benches`` (``python/reeve/otabench.py``). Each configuration is one
copy of the OTA, its CMFB, its own bias, the slicer and the 0.1 pF pin load per
side, except the differential loop copies of ``ota_loop``, which carry nothing on
the pins, the lightest load that they allow. The switches of the active capacitors are ``reeve_tgate`` instances of the
filter netlist's widths, sampling top plates behind their group's switch as in
the filter. Every summing node and output is filled up to the filter's width on
it (27 units on each summing node) by one more switch, open and tied to
``vcm``, with the filter netlist's wire estimates.

``ota_settle`` runs the heaviest update phase, phase 8. C3 is in feedback, and
Ca13, Ca23, Ca33, Ca43 and Ca53 are sampled from the output, 5.24 pF per side at
typical. The table has no Cc3, because only x5 reaches the output sum. The phase
runs through the largest jump into it that the synthesis finds over the input
step, the passband sines and the OOK patterns, from the level that the output
holds before the jump to the level after it. ``make synthesis`` prints each pair
beside its jump. For phase 8 that is a 100 kHz sine, from -0.361 to +0.347 V
differential. A lighter update phase with a larger jump is run too when it moves
more charge (load times jump), because it could then slew longer. That is phase
9, C4 in feedback with Ca14 to Ca54 sampled, 4.75 pF per side at typical, from
-0.482 to +0.486 V on a 98 kHz sine. Phase 6 jumps by 0.928 V, more than phase 8,
but into 2.01 pF it moves half the charge of phase 8, so it is left out. Each
case is its own copy in the same deck with its own line drivers.

The bench never takes the output past the filter's range. The generator refuses
a level beyond the largest level of any state or of the output over those
stimuli (0.661 V, x5 after the input step), with 0.5 mV for rounding to 1 mV. An
earlier bench stepped phase 9 from zero to the whole jump, which left one output
at 1.377 V at a 1.62 V supply, and the off switches between that output and the
summing node leaked enough at ff and 85 C to spoil the settling (see the note on
settling at ff, 85 C and 1.62 V).

During the reset the OTA is held at its input common mode, and two integrating
capacitors are loaded through switches of their own. The phase's own capacitor
takes the end level, and the capacitor in feedback in the phase before (C2 for
phase 8 and C3 for phase 9) takes the start level. As in the filter, the
capacitor of the phase before is then in feedback for one clock period, so that
the output stands at the start level when the update phase begins. The sampled
capacitors come from ``vcm``, as after their dump. The update phase starts at a
rising clock edge and is lengthened to 1 us to find the final value. The band is
0.1% of the step that the bench actually takes, from the output just before the
edge to the final value. That step is 0.2 to 2.2% larger than the synthesis's
over the four corners, because the bench's levels move outwards by 1 to 15 mV.
At tt about half of that is charge that the preset switches inject as they
open, and the rest comes as the capacitor joins the summing node.

The reset stands from the operating point on, so that the operating point is
solved with the reset's switches closed, and ``cm2`` first closes in the second
clock period, after ``cm1`` has charged the refresh capacitors. An earlier deck
started the reset in its first nanosecond and closed ``cm2`` before any ``cm1``,
and its output common mode stood 26 to 37 mV below ``vcm`` at the update edge,
because the CMFB had not recovered from that start in eight clock periods (see
the note on the settling bench's common mode at the edge).

The CMFB clocks run through the reset, the phase before and the phase's own
clock period at the latest edges that the seq_gap bench measures on the sequencer
over the four corners (Sequencer, Clocks and enable windows), rounded up. At
the 50% points of their sources, ``cm1`` is high until 1.5 ns after each rising
clock edge, ``cm2`` from 2.5 to 13.5 ns, and ``cm1`` again from 16.5 ns. After
the update phase's first clock period ``cm1`` is held. The refresh capacitors
thus meet the outputs only while the phase starts to slew, and the settling tail
sees no CMFB switching.

The deck also holds C5, the integrator with the largest level, at 0.661 V
between its phases. It has the filter's switches on both plates, each off and
with its far end at ``vcm``, and no other device. Its plates start at their
levels from ``.ic``, so that no bench switch touches them, and the drift is read
over the update microsecond on the same transient.

======================== ============================================================
Figure                   Meaning
======================== ============================================================
``settle_ns``            last entry into the 0.1% band after the 50% point of the
                         update edge, worst case
``cm_shift_mv``          shift of the output common mode from just before the edge
                         to the end of the update phase's first clock period
``cm_cm2_mv``            output common mode against ``vcm`` as ``cm2`` opens (its
                         falling 50% point) in the update phase, magnitude
``fold_low_v``           lowest voltage of either folding node (``folda``,
                         ``foldb``) from the update edge to the end of the first
                         clock period
``fold_drop_mv``         largest fall of a folding node below its level 1 ns before
                         the update edge, over the same time
``hold_drift_mv_per_us`` drift of the held C5, differential, magnitude
======================== ============================================================

The first five are the worst over the cases. Each case prints its own with the
phase in the name (``settle_p9_ns``, ``fold_low_p9_v`` and so on), with
``cm_cm2_p9_mv`` and ``fold_drop_p9_mv`` signed, and its measured
``start_p9_v`` and ``end_p9_v``.
A correct CMFB holds ``cm_shift_mv`` to a few mV. A sense capacitor on the wrong
output makes the CMFB follow half the differential output, which moves by
nearly 1 V here, and the figure rises far above the 20 mV limit.

The figures below are from the signoff run of the clean-clone CI run (README,
Run times) on the committed deck, with the OTA, CMFB and bias extracted from
their layouts.

======================== ======= ======= ======= =======
Figure                   tt      ss_cold ss_hot  ff_cold
======================== ======= ======= ======= =======
settle_ns                60.43   62.64   72.51   50.63
settle_p8_ns             54.83   55.96   66.51   45.55
settle_p9_ns             60.43   62.64   72.51   50.63
cm_shift_mv              3.02    0.31    0.56    2.55
cm_cm2_p8_mv             -5.4    -4.2    -3.9    -9.0
cm_cm2_p9_mv             -8.6    -5.5    -6.1    -12.1
fold_low_p8_v            1.530   1.388   1.320   1.737
fold_low_p9_v            1.516   1.376   1.305   1.725
fold_drop_mv             98.8    96.8    114.0   87.5
hold_drift_mv_per_us     0.0005  0.0005  0.0005  0.0006
======================== ======= ======= ======= =======

Phase 9 is the slower case at every corner, because its jump is the larger. Each
folding source carries more than the whole tail, so the PMOS cascode above the
side that takes the tail keeps conducting, its folding node falls by only 76 to
114 mV, and both outputs slew at half the tail. The output common mode stands 4
to 12 mV below ``vcm`` as ``cm2`` opens, about where the CMFB's own balance holds
it. With the folding sources below the tail the same deck, on the schematic and
before the reset change above, gave folding nodes falling by 546 to 908 mV and
the common mode 12 to 24 mV above ``vcm``. The compensation capacitors take
part of the slewing current.

``ota_loop`` runs only AC analyses. The differential loop is broken at the OTA
gates by a Tian probe on each side, a voltage source from the summing node to
the gate and a current source into the gate, the two sides in antiphase. One AC
run drives the voltage sources and a second the current sources, and the loop
gain follows from the differential gate voltage and probe current of both runs,
T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), with Vv and Iv from the
voltage run and Vi and Ii from the current run. Voltage injection alone would
miss the clear path's on-resistance behind the probe, which meets the input
pair's gate capacitance in front of it, and read the clear configuration 15 to
22 degrees too high (see the note on the clear configuration's margin). If the
two sides' probe currents are not in antiphase (``probe_unbalance`` over 0.2; a
missing side gives about 0.87), the deck stops before it prints a margin. The
loop is measured in the clear configuration (C1 shorted by its clear switch,
feedback factor 1) and in the lightest update phase from the table (phase 6, C1
in feedback, 2.01 pF per side sampled), and ``pm_deg`` is the worse, with
``pm_clear_deg`` and ``pm_update_deg`` and their crossovers printed beside it.
The common-mode loop is broken between the CMFB's ``cmc`` and the OTA's ``cmc``
by the same kind of probe. It is run
in the non-overlap gap, with every filter switch open, and in phase 11 (C6 in
feedback, Cc5 and Cd dumping), each with the CMFB switches held in the ``cm1``
and the ``cm2`` state, and ``cm_pm_deg`` is the worst of the four.
``dc_gain_db`` is the lowest open-loop gain at 10 kHz with the outputs at
``vcm`` and at ``vcm`` plus and minus 0.35 V per side, set by a 1 Gohm inverting
network. The 0.4 V input step drives x5 to 0.33 V per side, the largest level of
any state, so this range holds it with a little to spare.

The control node, the summing nodes of the update phases and the shorted input
plates of Cd have no DC path. The benches set them through 1 Gohm, from a
bench source for ``cmc`` and from the opposite output for the summing nodes.
These paths act only far below every frequency and time used. The source on
``cmc`` is a behavioural source, an operating-point aid of these block benches
only, and no whole-circuit bench has it.

Common mode and folding nodes
-----------------------------

Two rows of the project's own hold what a large step does to the OTA's
operating point, both from ``ota_settle`` at every corner, and both come from
the OTA's swing plan.

``ota_cm_cm2`` holds ``cm_cm2_mv``, the output common mode against ``vcm`` as
``cm2`` opens in the first clock period of the update phase, to 20 mV. At that
instant the refresh capacitors leave the outputs with the common mode that they
have sampled, so an error there is what the CMFB carries into the next phase.
``ota_gain`` is held over ``vcm`` plus and minus 0.35 V a side, and the largest
state reaches 0.33 V a side (x5 after the input step), so a common mode within
20 mV of ``vcm`` keeps every output inside the range over which the gain is
met. The slicer's threshold pins take a common mode from 0.75 to 1.05 V, 0.15 V
either side of ``vcm``, so the slicer's input range is the wider and does not set
the limit. The rows ``step_cm_strobe`` and ``ook_cm_strobe`` of the signoff
run hold the largest deviation of the output
common mode from ``vcm`` at the strobes of ``filter_step`` and ``filter_ook`` to
the same 20 mV, for the same reason.

``ota_fold_drop`` holds ``fold_drop_mv``, the largest fall of either folding
node from just before the update edge to the end of the first clock period, to
200 mV. While the PMOS cascode above a folding node conducts, the node moves only
by the change in the cascode's source-gate voltage as its current falls from the
150 uA of balance towards the 25 uA that is left when the whole tail flows into
that side, and the runs below read 80 to 115 mV. Once the cascode cuts off,
nothing holds the node, and it falls until the input device leaves saturation:
546 to 908 mV with the sizes before each folding source carried more than the
tail (see the note on the folding sources below the tail). 200 mV lies between
the two, and above it the high output's cascode, with 0.18 V of Vsd at the top
of the swing at ss_hot (Headroom), would have left saturation.

Results
-------

The figures are from the signoff run of the clean-clone CI run (README, Run
times), with the OTA, CMFB and bias extracted from their layouts and merged
(Layout, Merged fingers), and in brackets from ``signoff sim signoff/reeve.toml
BENCH --schematic``, on the decks generated from the committed capacitor table
with the CMFB clocks above. ``signoff sim`` of the same benches on the extracted
core gives the same figures. The specification's limits are 160 ns for
``settle_ns`` (80 ns stretch), 60 degrees for ``pm_deg`` and 45 degrees for
``cm_pm_deg``. The project's own limits are 20 mV on ``cm_shift_mv`` and
``cm_cm2_mv``, 200 mV on ``fold_drop_mv`` and 66 dB on ``dc_gain_db``, each at
every corner.

=============== ============ =============== =============== =============== =============== =========================
Figure          Bench        tt              ss_cold         ss_hot          ff_cold         Worst margin, extracted
=============== ============ =============== =============== =============== =============== =========================
settle_ns       ota_settle   60.43 (58.99)   62.64 (61.53)   72.51 (70.86)   50.63 (49.12)   87 ns, 7.5 ns on stretch
settle_p8_ns    ota_settle   54.83 (53.85)   55.96 (55.43)   66.51 (65.36)   45.55 (44.51)
cm_shift_mv     ota_settle   3.02 (2.45)     0.31 (0.61)     0.56 (0.77)     2.55 (4.41)     17.0 mV
cm_cm2_mv       ota_settle   8.63 (4.89)     5.52 (1.12)     6.10 (2.27)     12.10 (1.59)    7.9 mV
fold_drop_mv    ota_settle   98.8 (100.3)    96.8 (100.0)    114.0 (121.1)   87.5 (85.9)     86.0 mV
pm_deg          ota_loop     70.39 (74.29)   66.20 (69.37)   71.25 (75.10)   68.85 (72.65)   6.2 degrees
cm_pm_deg       ota_loop     82.06 (81.98)   83.35 (83.82)   81.79 (82.17)   82.97 (82.22)   36.8 degrees
dc_gain_db      ota_loop     71.38 (71.56)   69.31 (69.42)   66.83 (66.79)   72.83 (73.01)   0.8 dB
=============== ============ =============== =============== =============== =============== =========================

The drawn OTA settles 1.1 to 1.7 ns slower than its schematic and keeps the same
gain within 0.2 dB. Its differential margin is 3.2 to 3.9 degrees lower, with
the drawn wiring on the folding nodes (955 fF each) and the outputs (about
400 fF each) in the loop (Layout), and the extracted common mode stands 3.7 to
10.5 mV further below ``vcm`` as ``cm2`` opens. Phase 9 is the slower case at every
corner. ``signoff sim signoff/reeve.toml ota_settle -j 2`` took 576 s of CPU time
for the four corners extracted and 513 s on the schematic, and ``ota_loop -j 1``
58 and 33 s (user and system from ``/usr/bin/time``, beside other simulations).
The gain is lowest at ss_hot with the outputs at the swing limits, and highest at
``vcm``. ``dc_gain_db`` is read at 10 kHz, above the open-loop pole that the
3.2 pF of compensation sets, so it reads below the static gain of the model
bench (Behavioural model), and the row is the more conservative. ``ota_loop`` holds the
CMFB switches in each state, so its deck and figures do not depend on the CMFB
clocks.

The differential margin is set by the clear configuration at every corner, with
its crossover between 47 and 70 MHz on the extracted OTA (53 and 81 MHz on the
schematic), and the lightest update phase keeps 76.0 to 82.8 degrees (77.6 to
84.5 on the schematic). A scratch deck with every phase as its own copy gave 76
degrees or more in each of the eleven phases at every corner (see the note on
the clear configuration's margin).

The worst common-mode margin is in the non-overlap gap, 81.8 to 83.4 degrees
between 8.0 and 10.5 MHz, and phase 11 keeps more than 89 degrees. The NMOS
cascodes are L = 4, which puts gate capacitance on the sink node under each of
them, and the common-mode signal passes that node.
