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

The tail carries 200 uA and each PMOS folding source 220 uA, so each output
branch carries about 110 uA at balance and each side slews at 100 uA. The
input devices sit near gm/ID 18. Each output sink is split into a fixed half on
``vbn`` and a half on ``cmc``, and a 0.8 pF MIM capacitor from each output to
``vss`` holds the crossover of the clear configuration below the folding-node
pole.

``reeve_cmfb`` has a 0.4 pF sense capacitor from each output to ``cmc`` and a
0.1 pF refresh capacitor per side. During ``cm1`` each refresh capacitor is
charged between ``vcm`` and ``vref``, and during ``cm2`` it is placed between its
output and ``cmc``. In steady state ``cmc`` therefore sits at ``vref`` plus the
output common-mode error. The filter ties ``vref`` to ``vbn``, because the
controlled sinks are units of the ``vbn`` mirror and carry 60 uA when their gate
equals ``vbn``. The sink gates put about 1 pF on ``cmc``, so ``cmc`` follows 0.4
of the output common mode.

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
``vbp`` a finger of W/L = 3.5/1. Large devices are drawn as fingers of the unit
width, because the kit's binned models change threshold with the finger width.

=========================== ============== ======== =======================================
Device                      W/L (um)        Fingers  Reason
=========================== ============== ======== =======================================
Input pair xin1, xin2       40/0.5          4        100 uA, gm/ID near 18
Tail xtail                  176/2           44       200 uA with its drain at 0.13 to 0.16 V
Folding sources xsrc        462/1           132      220 uA, gds near 40 uS at 0.2 V
PMOS cascodes xpcas         135/0.5         36       110 uA, Vdsat 0.11 V
NMOS cascodes xncas         20/0.5          12       110 uA at 6 uA/um
Fixed sinks xfix            48/2            12       60 uA on vbn
CMFB sinks xcmf             48/2            12       60 uA when cmc equals vbn
Compensation xcomp          20 x 20 MIM              0.8 pF per output
Sense capacitors            14 x 14 MIM              0.4 pF each
Refresh capacitors          7 x 7 MIM                0.1 pF each
=========================== ============== ======== =======================================

At 1.2 V out and 1.62 V the folding source and the PMOS cascode share 0.42 V.
``vbcp`` is set so that they get 0.21 and 0.22 V, both near twice their Vdsat.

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
side. The switches of the active capacitors are ``reeve_tgate`` instances of the
filter netlist's widths, sampling top plates behind their group's switch as in
the filter. Every summing node and output is filled up to the filter's width on
it (25 units on each summing node) by one more switch, open and tied to
``vcm``, with the filter netlist's wire estimates.

``ota_settle`` runs the heaviest update phase, phase 8. C3 is in feedback, and
Ca13, Ca23, Ca33, Ca43 and Ca53 are sampled from the output, 5.24 pF per side at
typical. The table has no Cc3, because only x5 reaches the output sum. Its step
is the largest jump into phase 8 that the synthesis prints over the step, the
passband sines and the OOK patterns, 0.708 V differential. A lighter update
phase with a larger jump is run too when it moves more charge (load times
step), because it could then slew longer. That is phase 9, C4 in feedback with
Ca14 to Ca54 sampled, 4.75 pF per side at typical and a 0.969 V step. Each case
is its own copy in the same deck with its own line drivers. The integrating
capacitor is loaded with the step while the OTA is held at its input common
mode, and the update phase, which starts at a rising clock edge, is lengthened
to 1 us.

The CMFB clocks run through the reset and through the phase's own clock
period at the latest edges that the seq_gap bench measures on the sequencer
over the four corners (``doc/sequencer.rst``), rounded up. At the 50% points of
their sources, ``cm1`` is high until 1.5 ns after each rising clock edge,
``cm2`` from 2.5 to 12.5 ns, and ``cm1`` again from 14 ns. After that period
``cm1`` is held. The refresh capacitors thus meet the outputs only while the
phase starts to slew, and the settling tail sees no CMFB switching.

``settle_ns`` and ``cm_shift_mv`` are the worst over the cases, and each case
prints its own as ``settle_p8_ns``, ``settle_p9_ns``, ``cm_shift_p8_mv`` and
``cm_shift_p9_mv``.

``cm_shift_mv`` is the shift of the output common mode from just before the
step to the end of the phase's clock period. A correct
CMFB holds it to a few mV. A sense capacitor on the wrong output makes the CMFB
follow half the differential output, and the figure rises above 200 mV.

``ota_loop`` runs only AC analyses. The differential loop is broken by voltage
injection at the OTA gates in the clear configuration (C1 shorted by its clear
switch, feedback factor 1) and in the lightest update phase from the table
(phase 6, C1 in feedback, 2.01 pF per side sampled), and ``pm_deg`` is the worse.
The common-mode loop is broken between the CMFB's ``cmc`` and the OTA's ``cmc``
by a Tian probe (a voltage source and a current source, two AC runs). It is run
in the non-overlap gap, with every filter switch open, and in phase 11 (C6 in
feedback, Cc5 and Cd dumping), each with the CMFB switches held in the ``cm1``
and the ``cm2`` state, and ``cm_pm_deg`` is the worst of the four.
``dc_gain_db`` is the lowest open-loop gain at 10 kHz with the outputs at
``vcm`` and at ``vcm`` plus and minus 0.3 V per side, set by a 1 Gohm inverting
network.

The control node, the summing nodes of the update phases and the shorted input
plates of Cd have no DC path. The benches set them through 1 Gohm, from a
bench source for ``cmc`` and from the opposite output for the summing nodes.
These paths act only far below every frequency and time used. The source on
``cmc`` is a behavioural source, an operating-point aid of these block benches
only, and no whole-circuit bench has it.

Results
-------

All figures are from the schematic with junction areas and estimated wire
loads, printed by ``signoff sim signoff/reeve.toml BENCH --corner CORNER`` on
the decks generated from the committed capacitor table with the CMFB clocks
above. The specification's limits are 160 ns for ``settle_ns`` (80 ns
stretch), 60 degrees for ``pm_deg``, 45 degrees for ``cm_pm_deg`` and 66 dB for
``dc_gain_db`` at ss_cold and 1.62 V. The project's own limit on
``cm_shift_mv`` is 20 mV.

=============== ============ ====== ======= ======= =======
Figure          Bench        tt     ss_hot  ss_cold ff_cold
=============== ============ ====== ======= ======= =======
settle_ns       ota_settle   57.9   69.4    69.0    45.6
settle_p8_ns    ota_settle   53.3   69.4    66.0    41.6
settle_p9_ns    ota_settle   57.9   68.8    69.0    45.6
cm_shift_mv     ota_settle   1.75   4.37    2.35    1.77
pm_deg          ota_loop     77.0   76.5    73.4    76.5
cm_pm_deg       ota_loop     86.2   86.7    85.9    85.6
dc_gain_db      ota_loop     68.8   57.9    66.9    69.7
=============== ============ ====== ======= ======= =======

Phase 8 is the slower case at ss_hot and phase 9 at the other corners, so both
cases set ``settle_ns`` somewhere. Every corner settles within the 80 ns
stretch row. The ota_settle runs took 4.9, 5.2, 5.1 and 4.3 min of CPU time
at tt, ss_hot, ss_cold and ff_cold. The first deck, where ``cm2`` refreshed at
mid-phase and phase 8 alone stepped by 0.6 V, gave 114.9 ns and 4.53 mV at
ss_hot in the same command, so the refresh kick, not the load, set that figure.

With the clocks used before the sequencer's were measured (``cm2`` from 1 to
6 ns, ``cm1`` from 8 ns until 1 ns before the next edge), the same command gave
57.6, 69.3, 68.9 and 44.5 ns for ``settle_ns`` at tt, ss_hot, ss_cold and
ff_cold, so the later refresh costs at most 1.1 ns. ``ota_loop`` holds the CMFB switches in each
state, so its deck and figures do not depend on these clocks.

The worst common-mode margin is in the non-overlap gap at every corner, about
86 degrees between 20 and 23 MHz, and phase 11 keeps more than 120 degrees. The gain at
ss_hot is 58 dB at the swing limits, because at 85 C the PMOS pair at 1.2 V out
leaves saturation. The specification's gain row is at ss_cold, where it is
met, but the model will see the lower figure. The input pair is unchanged from
the first cut, and its input capacitance has not been measured here.
