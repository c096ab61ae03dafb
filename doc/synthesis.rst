Filter synthesis
================

The filter is a fifth-order elliptic low-pass realized as a delta-domain state
space, x(k+1) = x(k) + A x(k) + b u(k) and y(k) = c x(k) + d u(k), on one
multiplexed OTA. The synthesis in ``python/reeve/synthesis.py`` goes from the
prewarped prototype to A, b, c and d, scales and signs the states, sizes the
capacitors for kT/C noise and writes the capacitor table. The table then
generates ``design/reeve_filter.spice`` and feeds the sampled-data model. The
method follows Roberts, Snelgrove and Sedra, "Switched-Capacitor Realization of
Nth-Order Transfer Function Using a Single Multiplexed Op-Amp", Sections II-A,
III and IV.

Every figure below was printed by ``make synthesis`` (the same as
``PYTHONPATH=python python3 -m reeve.synthesis``). The table and the netlist
are rewritten by ``make filter-netlist``.

Prototype
---------

The prototype lives in the bilinear domain, lambda = (z - 1)/(z + 1), with its
edges at tan(0.2 pi) and tan(0.3 pi). An exact elliptic with 1 dB ripple and
those edges misses the specification's zeros by 0.0011, so we fit ripple,
passband edge and minimum attenuation to the listed roots by a minimax search
within the allowed ranges.

======================== ============ ====================
Parameter                Fitted       Allowed
======================== ============ ====================
Ripple                   1.0178 dB    0.98 to 1.02 dB
Passband edge            0.20032 fs   within 0.2% of 0.2 fs
Minimum attenuation      66.598 dB    at least 66 dB
Worst root error         0.000979     at most 0.001
======================== ============ ====================

The fitted poles are -0.22842, -0.16774 ± j0.47361 and -0.05501 ± j0.72249,
and the zeros ±j1.43622 and ±j2.22288. The worst root is the real pole, which
the fit trades against the outer zero pair.

Ladder and intermediate functions
---------------------------------

The prototype is extracted by zero shifting as a doubly terminated
minimum-inductor ladder with 1 ohm ends: shunt C1, series tank L2 with C2,
shunt C3, series tank L4 with C4 and shunt C5 (2.61603, 1.25319, 0.38685,
3.73018, 1.40461, 0.14408 and 2.82855). Its node voltages V1, V3, V5 and tank
inductor currents I_L2, I_L4 are the intermediate functions, and the output is
2 V5.

Mapped to delta by lambda = delta/(delta + 2), each intermediate function
becomes improper. Section III of the paper makes it proper either by dropping
its residue at infinity or by dropping one root at delta = -2. Every ladder
function here has such a root, so all 32 combinations are valid, and the
synthesis builds each one by intermediate-function synthesis. We keep the one
with the lightest heaviest update phase among those whose smallest coefficient
capacitor is at least 25 fF. That is the all-residue choice. One combination
that drops a root comes out 8% lighter but leaves coefficient capacitors of
1.6 fF, under the kit's smallest MIM.

Scaling and signs
-----------------

Each state is scaled so that its largest gain from the input over frequency is
1.5 (0.6 V peak for the 0.4 V full-scale input), and the output keeps its unit
DC gain. The result is:

============ ========= ========= ========= ========= =========
Row          x1        x2        x3        x4        x5
============ ========= ========= ========= ========= =========
a_1j         -0.71617  -0.96751  0.33318   0.16620   -0.03277
a_2j         0.32908   -0.50255  -0.57016  -0.14506  0.02860
a_3j         0.08899   0.52795   -0.44451  0.45018   -0.08877
a_4j         -0.03532  -0.20956  -0.64731  -0.48265  -0.32960
a_5j         -0.02747  -0.16300  -0.37630  0.91834   -0.70348
b            -0.63596  -0.34162  -0.23385  0.14078   0.12966
c            0         0         0         0         0.67590
============ ========= ========= ========= ========= =========

and d = 0.016947.

The state signs are chosen for the least DC gain from OTA offset to the output.
A coefficient capacitor samples the OTA output with its summing-side plate at
vcm and dumps onto a summing node that sits at the offset e, so it moves its
state by a_ij (x_j - e) - |a_ij| e. A positive coefficient therefore adds twice
the offset on each dump and a negative one none, and an input capacitor adds
|b_i| e. The output phase adds the same terms through c and d, and the output
itself reads e less than its charge. At DC this gives the gain
1 + sum(c + |c|) + |d| - c A^-1 g, with g_i = sum_j (a_ij + |a_ij|) + |b_i|.
Over the 32 sign patterns the gain ranges from 0.013 to 9.325, and the chosen
pattern (-1 -1 -1 +1 +1 against the ladder's signs) gives 0.013. The
sampled-data model reproduces this figure with an offset applied.

Noise and capacitor sizes
-------------------------

kT/C is counted at 85 C, differential, over 0 to 250 kHz. Every switched
capacitor contributes 2 kT C per side and sample (sampling and dump), both
halves are counted, and the clearing of C6 adds 2 kT / C6. A charge noise
injected into state i reaches the output through the observability Gramian of
(I + A, c), so the noise power is a sum of weights over the integrating
capacitors. The capacitors are sized for the least MIM area at 260 uVrms, C6
is then rounded so that d C6 is nearly whole units (59 units, d C6 = 0.9999
units), and C1 to C5 take the rest of the budget in whole units.

============ =========== ==============
Capacitor    Value       kT/C at output
============ =========== ==============
C1           1.167 pF    90.1 uVrms
C2           2.440 pF    113.6 uVrms
C3           2.546 pF    115.8 uVrms
C4           2.387 pF    110.9 uVrms
C5           2.069 pF    111.2 uVrms
C6           3.130 pF    86.8 uVrms
Total                    258.1 uVrms
============ =========== ==============

The MIM total is 37.8 pF per side. The largest integrating capacitor is C6 at
3.13 pF.

Capacitor table
---------------

``design/reeve_captable.csv`` has one row per capacitor and side: name, role,
the plates it connects (from a state or the input, to a state or the output),
sign, whole 5 um by 5 um units, the fraction's w and l, the value and the
synthesized coefficient. Values use the kit's MIM formula,
C = ca (w + dw)(l + dw), with ca = 2 fF/um² and dw = 0.15 um, so a unit is
53.045 fF. The integrating capacitors are whole units. Every other capacitor
is whole units plus at most one fraction on the 0.005 um grid, no smaller than
the kit's 1 um minimum, and every ratio is within 0.05% of its coefficient
(the limit is 0.1%). The table holds 698 units and 31 fractions per side.

=============================== ==========
Response of the table as built  Value
=============================== ==========
Gain change at 20 kHz           -0.0001 dB
Gain change at 90 kHz           -0.0002 dB
Least attenuation, 150-250 kHz  66.575 dB
Same at cap high                65.849 dB
Same at cap low                 65.704 dB
=============================== ==========

The loss at the cap corners is systematic. The kit's dw does not scale with
area, so a fraction gains more at cap high than a unit does, and every ratio
that holds a fraction moves by a few tenths of a percent.

Budget chain
------------

The settling figures are taken at ss_hot with cap high (units 15.7% above
nominal). Each phase's load per side counts the sampled capacitors, the
feedback capacitor in series with 0.33 pF of summing-node parasitic, and an
estimated 0.4 pF of output parasitic and CMFB sense capacitance. The heaviest
phase is the one with the largest load over feedback factor, which is phase 8,
where x3 is sampled onto Ca13 to Ca53.

==================================== ==============================
Figure                               Value
==================================== ==============================
Heaviest update load (phase 8)       5.93 pF per side, 6.86 at cap high
Feedback factor in phase 8           0.885
Slew current per side                46.8 uA (44.0 ns for 0.3 V)
gm per input device                  0.468 mS (91.0 ns, 5.5 tau)
OTA core current                     206 uA
OTA core power at 1.8 V              0.371 mW
==================================== ==============================

The window is 145 ns less 10 ns for the switches, and we split it between
slewing and linear settling at gm/ID = 10 for the input pair. The core current
is 4.4 times the slew current of one side, because each folding source carries
1.1 times the tail. An estimate of 14.5 pF made before the sizing
assumed larger integrating capacitors, so an OTA sized for it has ample margin
on this load.

Network
-------

``python -m reeve.netlist`` writes ``reeve_filter`` from the table. Each
capacitor and side is repeated ``sky130_fd_pr__cap_mim_m3_1`` units plus its
fraction, with the top plate toward the summing node. A positive coefficient
on the sump side samples ``outn`` (or ``inn``), because the integrating
capacitors run from sump to outn, and a negative one crosses to ``outp``
(or ``inp``). Input capacitors short their input plates across the halves
during their dump. Each switch is one ``reeve_tgate``, widened in whole units
until the on-resistance at ss_cold (1464 ohm a unit) times the capacitance is
under 5 ns. A summing-side unit counts four times a signal-side unit in that
choice because its junction loads the summing node. A dump passes the group's
switch and the switch of the capacitor's own top plate in series, so the two
are sized together, each switch's resistance times all the capacitance it
carries, plus the capacitor's signal-side switch (see
``notes/dump_series_switch.md``).

Each summing node has 27 switch units. At an estimated 10 fF of junction and
2 fF of wiring each, that is 324 fF per side before the OTA input, against
0.33 pF in all, and the generator stops beyond that. Four of the units are the
clear switch from each summing node straight to its output, which puts the OTA
in unity feedback during the clear without C1's three switches in series. Its
on-resistance against the summing node's capacitance is a pole in that loop
(OTA document, Operation). The wiring part is placed in the netlist as plain capacitors,
with 50 fF of trunk plus 2 fF a connection on each output.

The generated network was run once in ngspice with stand-ins for the OTA
(gain 5e4) and the switches, for a 0.2 V step over 12 samples. Its phase 11
outputs agreed with the sampled-data model at the same gain within 0.16 mV.
That run is a connectivity check only, and no figure here depends on it.

Sampled-data model
------------------

``reeve.model.simulate(table, u)`` solves the charge on the summing-node
island in each of the eleven phases, with the ports and indexing of the phase
schedule. With an ideal OTA it reproduces the table's state space exactly and
the summing-node parasitic has no effect. The same model carries the block
figures of a corner for the model's rows (doc/model.rst).

Levels and jumps at the OTA output
----------------------------------

The synthesis run also prints, for the table as built, the largest level of
every state and of the output and the largest jump of the OTA output into each
of the eleven phases. The output of each phase follows the phase schedule: in
phase i (1 to 5) it is the new x_i, phases 6 to 10 hold x_1 to x_5, and phase
11 is y. A jump is the change from the settled output of the phase before, and
the first phase after clear starts from zero. The phase outputs come from
``reeve.model.phase_outputs`` with an ideal OTA. The stimuli are the 0.4 V
differential step, the full-scale sine of 0.4 V peak on 0.25 to 100 kHz in
0.25 kHz steps, and the OOK input of 0.2 V steps with 10 samples a bit (20 us
at 50 kb/s), once with the pattern 1011 and once with 32 bits drawn with seed
11 (00101110000110101111100101101001). The sines are taken in steady state
over every input phase, from the model's impulse response. The figures below
were printed by ``PYTHONPATH=python python3 -m reeve.synthesis`` on the
committed table.

================ ====== ====== ====== ====== ====== ======
Largest level, V x1     x2     x3     x4     x5     y
================ ====== ====== ====== ====== ====== ======
Step 0.4 V       0.319  0.242  0.350  0.323  0.661  0.453
Sine 0.4 V peak  0.503  0.596  0.600  0.600  0.600  0.400
OOK 1011         0.159  0.121  0.175  0.161  0.330  0.227
OOK 32 bits      0.159  0.121  0.175  0.161  0.330  0.227
================ ====== ====== ====== ====== ====== ======

The step drives x5 to 0.661 V differential (0.33 V per side), 10% above the
0.600 V that the scaling allows for sines, because the step response overshoots.

=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Largest jump, V p1    p2    p3    p4    p5    p6    p7    p8    p9    p10   p11
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Step 0.4 V      0.721 0.199 0.223 0.622 0.437 0.928 0.199 0.223 0.622 0.437 0.207
Sine 0.4 V peak 0.862 0.682 0.708 0.968 0.621 0.875 0.682 0.708 0.968 0.621 0.200
OOK 1011        0.360 0.108 0.111 0.311 0.219 0.464 0.108 0.111 0.311 0.219 0.104
OOK 32 bits     0.360 0.123 0.112 0.311 0.219 0.464 0.123 0.112 0.311 0.219 0.104
=============== ===== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The heaviest update phase, phase 8, sees at most 0.708 V, on a 100 kHz sine.
Lighter phases see more: 0.928 V into phase 6 on the step, and 0.968 V into
phases 4 and 9 on a 98 kHz sine. With an ideal OTA the jump into phase 5 + i
equals the jump into phase i for i from 2 to 5, because both go from x_(i-1) to
x_i. ``ota_settle`` takes its steps from the worst row (see the OTA notes).

The synthesis, the capacitor table and the model share the filter order, the
sample rate and the kit's MIM model through ``python/reeve/common.py``, so
that none of them imports another in a cycle.

Tests
-----

``tests/test_synthesis.py``, ``test_captable.py``, ``test_model.py``,
``test_levels.py`` and ``test_netlist.py`` hold every root to 0.001, every
ratio to 0.1%, the table's response to 64 dB and 0.05 dB, the model to the
table, the levels and jumps to the figures above within 1.5 mV, and the
netlist to the table and to the phase lines. They also check that the committed table and
netlist are what the generators write now. Run them with
``PYTHONPATH=python python3 -m pytest tests -q``.
