OTA core layout
===============

The OTA core is drawn by one script, ``layout/reeve_layout.py``, which reads
every device's width, length and finger count from ``design/reeve_tgate.spice``,
``design/reeve_bias.spice``, ``design/reeve_cmfb.spice`` and
``design/reeve_ota.spice`` and draws the cells in that order on the kit's GDS
layers with ``klayout.db``. ``make layout`` writes ``build/layout/CELL.gds``,
which is never committed. A change of size in a schematic therefore moves the
layout with it. The script only chooses the order of the fingers, and it
refuses to write a cell whose drawn fingers do not add up to the schematic's.

.. figure:: plots/reeve_ota_layout.png

   ``reeve_ota`` as drawn by ``make layout``, rendered by ``make layout-plot``
   (``layout/plot_layout.py`` with the kit's layer colours).

Rows and spines
---------------

Every transistor sits in a row of fingers of one width. Neighbouring fingers
share a diffusion wherever their nets allow, and a row breaks into islands
where they do not. From bottom to top a row holds its tap rail (the body net),
a gate bar on poly, local interconnect and metal 1, the diffusion with one
metal 1 strap on each source or drain strip, and a second gate bar. A row has
at most one gate net on each side. Each net of the row runs as a horizontal
metal 2 track over the straps, and each strap drops a via onto its own net's
track. Rows taller than 12 um get a second tap rail above, because the kit's
latch-up rule wants a tap within 15 um of every diffusion.

Rows are stacked with the NMOS rows below the PMOS rows. Vertical metal 3
spines join the tracks of one net from row to row, with a via at each crossing
with a track of that net. The ports are labelled on their spines (met3 pin and
label). MIM capacitors (``cap_mim_m3_1``) have their bottom plate on metal 3,
taken to a metal 4 strip on one side as in Magic's own generator, and their
top plate on metal 4. Both plates reach their spines by metal 4 straps, and
metal 3 keeps 1.34 um from the capacitor of another net.

Zero resistors
--------------

Each compensation capacitor of ``reeve_ota`` reaches its output through a
``sky130_fd_pr__res_high_po_1p41``, drawn with the layers and dimensions of
the kit's own generator for that device
(``sky130::sky130_fd_pr__res_high_po_1p41_draw`` among the kit's Magic device
generators). The body is poly 1.41 um wide, and the poly resistor marker
(66/13) covers exactly the schematic's length of 5.3 um. The
poly runs 2.08 um further at each end as a contact head with two licon slots
of 0.19 by 2.0 um, starting at the marker's edge, under local interconnect,
metal 1 and a via stack up to metal 4. RPM (86/20) encloses the poly by 0.2 um,
p+ implant by 0.11 um and nitride poly cut by 0.095 um.

Magic reads poly under RPM, implant, nitride cut and the marker as the
resistor body, and the heads, plus 0.08 um into the marker, as its contacts.
It then reports the length as the body plus those 0.16 um, which is the
marker's length again, and it takes the 1p41 device for a body between 1.40
and 1.42 um wide. The extracted netlist therefore holds
``sky130_fd_pr__res_high_po_1p41 l=5.3`` on each side, with the substrate
(``vss``) as its body.

Floorplans
----------

=========== ==================================================================================
Cell        Rows from the bottom
=========== ==================================================================================
reeve_tgate LVT NMOS (one finger), LVT PMOS (one finger, with a second tap rail)
reeve_bias  NMOS on iref and vbs, NMOS on vbn and vbcn, PMOS sources on vbp, PMOS on vbcp
reeve_cmfb  LVT NMOS of the eight switches, LVT PMOS of the eight switches, with the sense and
            refresh capacitors of the n side on the left and of the p side on the right
reeve_ota   compensation capacitors with a zero resistor above each, tail (two rows), output
            sinks (two rows), NMOS cascodes, input pair, folding sources (six rows), PMOS
            cascodes (two rows)
=========== ==================================================================================

In ``reeve_cmfb`` the eight switches share their diffusions in two islands,
one for the top plates of the refresh capacitors (outp, topp, vcm, topn, outn)
and one for their bottom plates (cmc, botp, vref, botn, cmc). The ``cm1``
gates are contacted below the diffusion and the ``cm2`` gates above.

Matching
--------

The halves of the OTA are mirror images about a vertical axis. Every net of
the folda side (inp, folda, sinka, outn) has its spine at the mirror position of
its partner (inn, foldb, sinkb, outp), and every shared net (tail, the bias lines,
cmc, vdd) has one spine on each side. The vss spine sits on the axis, between
the two compensation capacitors, whose bottom contacts face it. Each zero
resistor lies above its capacitor, from 1 um outside its output's spine
outwards, and its outer head drops straight onto the top plate, so the two
resistors are mirror images too.

=================== ======================================================================
Devices             Arrangement
=================== ======================================================================
xin1, xin2          One row, ABBA in units of two fingers that share a drain, on a common
                    tail diffusion, so the two centroids coincide
xsrca, xsrcb        Six rows on a common vdd diffusion, ABBA in units of two fingers in
                    even rows and BAAB in odd rows
xfixa/b, xcmfp/n    Two rows, the four devices interleaved evenly in units of two fingers,
                    their a and b sides swapped in the second row
xncasa, xncasb      One row as A, B, A, because their sources (sinka, sinkb) differ
xpcasa, xpcasb      Two rows, A beside B and B beside A, because their sources differ
xtail               Two rows of 24 fingers
bias sources on vbp The diode, the vbn source and the slicer source interleaved in pairs
=================== ======================================================================

Every island ends in a dummy finger on each side, with its gate, source and
drain tied to the island's end net, so it is off and LVS drops it as shorted.
The switches have no dummies. The largest devices are drawn as fingers of the
same width as their mirror's unit (3.5 um for the vbp sources and 4 um for the
vbn sinks), as their schematics ask.

Results
-------

The figures below are from ``signoff run signoff/reeve_ota.toml -j 2`` on the
layout of ``make layout``. DRC is the kit's KLayout deck and Magic's full
rules, LVS is Magic's extraction against the schematic through netgen, and the
wiring capacitance is Magic's extraction of capacitance only. The schematics
hold no estimated wire loads any more, so every cell is matched in full.

=========== ========== ========== ========== =========== ======== ===== ========= ===========
Cell        DRC        LVS        Area (um2) Transistors Dummies  MIM   Resistors Wiring (fF)
=========== ========== ========== ========== =========== ======== ===== ========= ===========
reeve_tgate clean      match      184        2           0        0     0         23.4
reeve_bias  clean      match      2335       75          18       0     0         302.2
reeve_cmfb  clean      match      1644       16          0        4     0         214.1
reeve_ota   clean      match      36241      2098        104      2     2         6259.6
=========== ========== ========== ========== =========== ======== ===== ========= ===========

``reeve_ota`` is 132.8 by 272.9 um, more than twice its earlier 16962 um2, because each
folding source went from 244 to 676 fingers, the PMOS cascodes from 405 to
787.5 um, the NMOS cascodes from 160/2 to 480/4 and the input pair from 200/0.5
to 360/0.6, so that each folding source carries more than the whole tail (OTA
document, Operation), and the compensation capacitors below the rows are 40 um
a side. The folding sources fill 16 rows, the NMOS cascodes six
and the PMOS cascodes four. The bias grew with the doubled mirrors on ``vbp``.

The wiring that matters most for the loop sits on the folding nodes and the
outputs. The table sums every extracted capacitor on each net, to ground and
to other nets.

=========== ===================================================================
Cell        Wiring on the nets that matter (fF)
=========== ===================================================================
reeve_ota   folda 954.7, foldb 955.4, outn 401.1, outp 397.6, tail 178.6,
            compn 144.4, compp 144.4, cmc 94.9, inp 59.3, inn 55.0
reeve_cmfb  cmc 75.6, outn 38.5, outp 38.1
reeve_tgate a 8.6, b 8.1
=========== ===================================================================

Each folding node has 361 fF to vdd, 187 fF to vbp, 158 fF to the other
folding node and 118 fF to its output. The 20 fF estimate that the schematic
carried on each folding node before the cells were drawn was therefore low by a
factor of about 50. The figures are the sums of the capacitors in the merged
netlists of ``make layout``, which copy Magic's unchanged.

Loop of the drawn core
----------------------

``ota_core`` (``benches/ota_core``, generated by ``make ota-benches`` with the
other OTA benches) is ``ota_loop``'s differential part on the drawn cells
alone. It breaks the loop at the OTA gates with the same double-injection
probe in the clear configuration and in the lightest update phase (phase 6),
with the drawn OTA, CMFB, bias and switches and nothing on the output pins.
Each switch of several units is that many ``reeve_tgate`` instances, because
the drawn cell is one unit. Kit MIM capacitors stand for the slicer's input
(7.0 fF, from an AC run of the slicer with its strobe low at tt) and the
filter netlist's wire estimates. ``pm_deg`` is the worse of the two
configurations, and the row ``core_pm`` holds it to 60 degrees.

The table gives ``signoff sim signoff/reeve_ota.toml ota_core -j 1`` on the
extracted netlists and the same command with ``--schematic``. The extracted
figures equal those of the signoff run in CI.

=============== ========= ========= ========= =========
Figure          tt        ss_cold   ss_hot    ff_cold
=============== ========= ========= ========= =========
pm_deg          71.1      67.1      71.9      69.5
 on schematics  74.2      69.3      75.1      72.6
pm_clear_deg    71.1      67.1      71.9      69.5
pm_update_deg   82.7      76.8      80.9      83.2
 on schematics  84.0      77.5      82.1      84.5
ugf_clear_mhz   53.4      52.9      42.9      64.7
 on schematics  66.7      66.0      53.1      81.0
ugf_update_mhz  17.6      17.4      14.4      20.6
 on schematics  21.7      21.2      17.6      25.6
=============== ========= ========= ========= =========

The clear configuration sets the margin at every corner, and the worst is
67.1 degrees at ss_cold, 7.1 degrees above the row. The crossover falls by
about a fifth on the extracted netlists and the margin by 2.2 to 3.2 degrees.
Both the switches' own wiring on the outputs (8 to 9 fF on each terminal of
each of the 46 unit switches on an output) and the folding nodes' 955 fF add
load, and we have not separated the two. The four extracted ``ota_core`` runs
took 416 s of CPU time (user and system, ``/usr/bin/time``) and the four on the
schematics 27 s. The whole ``signoff run`` took 441 s of CPU time
(259 s of wall time) with ``-j 2``, beside four other simulations.

Block benches on the extracted core
-----------------------------------

``signoff/reeve.toml`` gives ``reeve_ota``, ``reeve_cmfb`` and ``reeve_bias``
their layouts, so every bench of that configuration that holds them simulates
their extracted netlists, the OTA and the bias with their fingers merged
(Merged fingers). ``reeve_tgate`` keeps its schematic there, because
the filter network instantiates it with ``units=N`` and the drawn cell is one
unit with no such parameter. The slicer is not drawn yet.

The OTA document (Results) gives every OTA row on the merged extracted core
beside its schematic figure, and the offset document the offset rows. Before
the merge, with the folding sources below the tail, the extracted core met
every row at every corner finger by finger, but each extracted ``ota_loop``
run took 303 to 350 s of CPU time and each ``ota_settle`` run 771 to 891 s,
against 7.4 to 8.6 s and 92 to 98 s on the schematics. The extracted OTA then
had one transistor for each of its 920 drawn fingers, dummies included, where
the schematic has 13 transistors with their finger counts, and ``ota_loop``
holds nine copies of it.

Merged fingers
--------------

Magic extracts every drawn finger as a transistor of its own. ``make layout``
therefore extracts each drawn cell with ``signoff extract
signoff/reeve_ota.toml CELL``, which writes ``build/extracted/CELL.spice``
after matching it against the schematic, and merges its fingers with
``python3 -m reeve.fingers build/extracted/CELL.spice -o
build/layout/CELL.spice``. ``signoff/reeve.toml`` and the crossings
configuration hand the merged netlists of ``reeve_ota`` and ``reeve_bias`` to
signoff through their ``extracted`` keys. signoff matches each against the
schematic again through netgen and checks that it holds at least half of
Magic's capacitance before it simulates it.

Fingers are merged when they are exactly parallel, which means the same model,
gate net, body net, the same two diffusion nets in either order, and the same
finger width and length. Each such set is written the way the schematics
write a multi-finger device, as one kit device with ``w`` the sum of the
finger widths and ``nf`` the number of fingers. Junction areas and perimeters
are summed net by net. A finger drawn with its drain and source swapped adds
its ``ad`` and ``pd`` to the net it actually touches, so the merged ``ad``
always belongs to the merged device's drain net. Shorted dummies are merged
the same way and kept, because their junctions load real nets. Parasitic
capacitors, MIM capacitors and resistors are copied unchanged, and the port
order and net names stay Magic's.

We never merge with ``m``. The kit scales MOS mismatch with the root of
``l * w * mult``, and ngspice's ``m`` on an instance leaves ``mult`` at 1, so
the copies would be sampled with the sigma of a single finger. With ``nf`` the
whole gate area sets the sigma, as on the schematic.

The script writes nothing and exits with an error on a device or continuation
line it cannot read, on a device that is not a MOS, MIM capacitor or
resistor, on a transistor with other parameters than Magic's six, and on a
subcircuit without devices. ``signoff extract`` refuses a cell that does not
match its schematic. The build then prints that the cell's netlist was not
written and goes on, because the verdict on such a layout belongs to the
``lvs`` check of ``signoff/reeve_ota.toml``, and every simulation that needs
the missing netlist fails.

``make layout`` prints the counts below.

=========== ==================== ==========================
Cell        Transistors from      Devices after merging
            Magic
=========== ==================== ==========================
reeve_tgate 2                    2
reeve_bias  93 (18 dummies)      28
reeve_cmfb  16                   16
reeve_ota   2202 (104 dummies)   26
=========== ==================== ==========================

The OTA's 13 schematic transistors come back as 13 merged devices, beside 13
groups of dummies that differ in width, length or net. Its MIM capacitors and
zero resistors are four more devices. The bias likewise gives its 13
schematic transistors and 15 groups of dummies, because its dummies sit on
many nets and come in several sizes.

The CMFB has no parallel fingers, so it keeps its ``layout`` key alone in
``signoff/reeve.toml`` and the crossings configuration, and signoff simulates
its own extraction, which is the same netlist. An ``extracted`` key would hide
the planted CMFB fault (``cmfb_sense_wrong_output``). The faulty CMFB does not
match its schematic, so its merged netlist is never written, every
``ota_settle`` run of the fault gives no value, and signoff does not count
that as a catch. On signoff's own extraction the fault is caught as before. A
copy of the tree with the patch applied gave a common-mode shift of 435 mV at
tt (``signoff sim signoff/reeve.toml ota_settle --corner tt -j 1``), and the
earlier sizes 266 to 418 mV over the four corners.

The table compares the three netlists at tt on the sizes before each folding
source carried more than the tail, each from one whole
``signoff sim signoff/reeve.toml BENCH --corner tt -j 1`` (merged),
the same with ``--schematic``, and the same with the ``extracted`` keys
removed (finger by finger). CPU time is user and system time of the whole
command from ``/usr/bin/time -v``, with the extraction and LVS of the cells
included. Other simulations shared the machine, and a second merged
``ota_settle`` run took 119 s.

=============== ============ ========= ================ =========
Figure          Bench        Merged    Finger by finger Schematic
=============== ============ ========= ================ =========
settle_ns       ota_settle   56.742    56.734           56.934
settle_p8_ns    ota_settle   50.595    50.595           50.157
cm_shift_mv     ota_settle   10.265    10.268           3.731
CPU time (s)    ota_settle   99.8      1140.5           92.1
pm_deg          ota_loop     65.908    65.905           69.654
cm_pm_deg       ota_loop     89.126    89.127           87.801
dc_gain_db      ota_loop     72.752    72.750           72.797
CPU time (s)    ota_loop     13.5      456.0            12.6
=============== ============ ========= ================ =========

The merged netlist agrees with the finger-by-finger one within 0.01 ns,
0.003 mV and 0.003 degrees, and it takes ``ota_settle`` from 19 minutes of CPU
time to under 2, close to the schematic. Most of an ``ota_loop`` run is now
signoff's own work around ngspice. At the four corners that merged core gave
``settle_ns`` of 56.7, 64.6, 72.1 and 47.7 ns and ``cm_shift_mv`` of 10.27,
9.56, 6.79 and 5.99 mV at tt, ss_cold, ss_hot and ff_cold. These figures
and the fault's come from ``signoff run --only spec,faults -j 1`` on a
configuration that held only ``ota_settle``, ``ota_cm_shift`` and the CMFB
fault beside the cells of ``signoff/reeve.toml``.

Planted fault
-------------

``tests/faults/ota_via_misplaced.patch`` moves the via2 that joins the folda
spine to the input pair's folda track one track up, onto foldb. The folda
half of the pair is then cut from its folding source and the two folding
nodes are shorted. The fault is entered in ``signoff/reeve_ota.toml`` against
``lvs:reeve_ota`` and is rebuilt with ``make -s layout``. In the signoff run
above, lvs of ``reeve_ota`` fails under it with folda and foldb unmatched.
The build finishes under the fault without ``build/layout/reeve_ota.spice``
(Merged fingers).
