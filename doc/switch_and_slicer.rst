Transmission gate and slicer
============================

Transmission gate
-----------------

Every switch of the filter is one ``reeve_tgate``, an LVT NMOS and an LVT
PMOS in parallel, whose ``units`` parameter widens both devices together.
Standard-threshold devices are nearly off at vcm at ss_cold, and even with LVT
devices the NMOS carries little at 0.9 V, because its source sits 0.9 V above
its body. The PMOS therefore sets the on-resistance near vcm and is made three
times wider than the NMOS, which covers the low end of the range.

=========== ============================== =================================
Device      Size (um)                      Role
=========== ============================== =================================
xn          nfet_01v8_lvt W 5, L 0.15      signal from 0.6 V up
xp          pfet_01v8_lvt W 16, L 0.35     signal near vcm and above
=========== ============================== =================================

The unit was chosen from the on-resistance table that ``make ron`` sweeps
(decks in ``sweeps/ron``, results in ``build/ron/CORNER/ron.txt``) for widths
from 0.42/0.84 um to 6/18 um, with 1 mV across the switch and the signal from
0.6 to 1.2 V. The worst on-resistance falls near 0.75 V, where both devices
are weak.

============ ======= ============ ================== ===============================
Corner       Supply  Temperature  Worst Ron (ohm)    Terminal capacitance, off (fF)
============ ======= ============ ================== ===============================
tt           1.8 V   27 C         499                9.8
ss_cold      1.62 V  -20 C        1464               10.6
ff_cold      1.98 V  -20 C        282                8.7
============ ======= ============ ================== ===============================

The figures come from the schematic in the ``tgate_ron`` bench, which prints
``ron_ohm`` at the corner it runs, and agree with the sweep. The terminal
capacitance is that of one side with the switch off and the other side at
vcm, junctions and gate overlap together. A switch of three units (about
490 ohm at ss_cold) on 3 pF gives an R*C of 1.5 ns. Each unit loads its line
with about 9 fF of NMOS gate and its complement with about 55 fF of PMOS gate.

A wider switch is one pair of single-stripe devices, never parallel copies.
The widths, areas and perimeters scale with ``units``, except the two ends of
each perimeter (0.58 um), so a wide switch has slightly less junction per unit
than the unit itself. The bench also prints ``ron_wide_per_unit_ohm``, the
on-resistance of a five-unit switch times five, and its off capacitance per
unit.

============ =========== ====================== ===========================
Corner       Unit (ohm)  Five units, x5 (ohm)   Off, five units, per unit
============ =========== ====================== ===========================
tt           499         495                    9.79 fF
ss_cold      1464        1406                   10.61 fF
ff_cold      282         272                    8.70 fF
============ =========== ====================== ===========================

These come from ``signoff sim signoff/reeve.toml tgate_ron --corner
ss_cold,tt,ff_cold``. A five-unit switch measures 4% below the unit's
resistance divided by five at ss_cold (1% at tt), so the generator's rule is
slightly conservative for wide switches. The unit's NMOS (5 um) sits exactly
on the edge between two of the kit's model bins. With the signoff run's
settings ngspice puts a literal 5 into the upper bin and a width given as an
expression into the lower one, so the unit's worst on-resistance at ss_cold
moved from 1463.3 to 1464.0 ohm when the width became a parameter (281.5 to
282.0 ohm at ff_cold, 499.25 ohm unchanged at tt). The kit's models are
continuous across that edge.

Slicer
------

``reeve_slicer`` is a StrongARM latch with two NMOS input pairs on the same
integration nodes. The signal pair (inp, inn) and the threshold pair (thn, thp)
are crossed, so the left node x discharges faster, and q is set, exactly when
V(inp) - V(inn) > V(thp) - V(thn). While strobe is low, x, y and both latch
outputs are precharged to vdd. Two inverters buffer each latch output into a
NAND SR latch, which holds q through the precharge.

Each pair has its own tail, a 10 uA unit source on ``vbs`` (nfet_01v8 W/L =
4/1, the bias block's density of 2.5 uA/um) in series with its own strobe
switch. The pair current then does not depend on the common mode of its pins,
so a volt on the threshold pins weighs nearly as much as a volt at the input.
``vbs`` is therefore used, and it carries no static current in the slicer,
because both pairs stop conducting once the latch has decided.

=================== ============================================================
Pin                 Use
=================== ============================================================
inp, inn            filter output, vcm = 0.9 V, up to 0.6 V differential peak
thp, thn            thp = vcm_th + Vth/2, thn = vcm_th - Vth/2
strobe              high evaluates, low precharges
q, q_b              decision, q = 1 when the input is above the threshold
vbs                 NMOS source gate from ``reeve_bias``
=================== ============================================================

The threshold pins tolerate a common-mode error of 0.15 V, so vcm_th must lie
from 0.75 V to 1.05 V. The trip point moves with vcm_th because the two pairs
start their evaluation from different tail voltages. In a scan at ss_cold in
5 mV steps it lay between -10 and -5 mV at 0.75 V and between 0 and +5 mV at
1.05 V, so the low end of the range is the tighter one. A threshold pair with
its gates near ground is off, so a grounded thn is outside the range.

The ``slicer_decide`` bench drives the strobe from a kit buffer (buf_4) on a
1 ns pulse, feeds the inputs and threshold pins through 1 kohm, and loads q
with the D pin of a kit flop. Vth is 0.1 V, with vcm_th at 0.75 V for the
first four decisions and at 1.05 V for the next four, and the input steps to
+10, -10, +50 and -50 mV around the threshold in turn. ``delay_ns`` is the
worst time from strobe to q over those decisions.

=========== ================== ===========
Corner      decision_errors    delay_ns
=========== ================== ===========
tt          0                  5.1
ss_cold     0                  5.9
ss_hot      0                  5.7
ff_cold     0                  4.6
=========== ================== ===========

All slicer figures are from the schematic. With ten mismatch draws at tt
(``--samples 10``), six draws made one or two wrong decisions, every one of
them at +-10 mV and none at +-50 mV. The untrimmed offset therefore exceeds
10 mV in more than half the draws, which puts its sigma near 10 mV, well above
the 3.5 mV that the input pairs alone would give. The short cross-coupled
NMOS and PMOS of the latch are the likely rest. The 3-sigma offset of about
30 mV that this implies does not yet fit the offset budget with the OTA, and
a 30-draw run with longer latch devices is the next step.
