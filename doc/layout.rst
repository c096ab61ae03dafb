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

Floorplans
----------

=========== ==================================================================================
Cell        Rows from the bottom
=========== ==================================================================================
reeve_tgate LVT NMOS (one finger), LVT PMOS (one finger, with a second tap rail)
reeve_bias  NMOS on iref and vbs, NMOS on vbn and vbcn, PMOS sources on vbp, PMOS on vbcp
reeve_cmfb  LVT NMOS of the eight switches, LVT PMOS of the eight switches, with the sense and
            refresh capacitors of the n side on the left and of the p side on the right
reeve_ota   compensation capacitors, tail (two rows), output sinks (two rows), NMOS cascodes,
            input pair, folding sources (six rows), PMOS cascodes (two rows)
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
the two compensation capacitors, whose bottom contacts face it.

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
xtail               Two rows of 22 fingers
bias sources on vbp The diode, the vbn source and the slicer source interleaved in pairs
=================== ======================================================================

Every island ends in a dummy finger on each side, with its gate, source and
drain tied to the island's end net, so it is off and LVS drops it as shorted.
The switches have no dummies. The largest devices are drawn as fingers of the
same width as their mirror's unit (3.5 um for the vbp sources and 4 um for the
vbn sinks), as their schematics ask.

Results
-------

All figures below are from ``signoff run signoff/reeve_ota.toml`` on the
layout of ``make layout``. DRC is the kit's KLayout deck and Magic's full
rules, LVS is Magic's extraction against the schematic through netgen, and the
wiring capacitance is Magic's extraction of capacitance only.

=========== ========== ========== ========== =========== ======== ===== ===========
Cell        DRC        LVS        Area (um2) Transistors Dummies  MIM   Wiring (fF)
=========== ========== ========== ========== =========== ======== ===== ===========
reeve_tgate clean      match      184        2           0        0     23.4
reeve_bias  clean      match      1381       43          20       0     159.0
reeve_cmfb  clean      see below  1644       16          0        4     214.1
reeve_ota   clean      see below  7493       488         36       2     1316.1
=========== ========== ========== ========== =========== ======== ===== ===========

The schematics of ``reeve_ota`` and ``reeve_cmfb`` still hold their estimated wire loads (``cwfolda``, ``cwfoldb``
and ``cwcmc``), which the lvs check refuses as ideal elements. These stay until
the main configuration gives the core its layout, so that the schematic
benches keep them. The match itself is made by ``signoff extract
signoff/reeve_ota.toml CELL``, which reports no difference for either cell.

The wiring that matters most for the loop sits on the folding nodes and the
outputs, against the schematic's 20 fF estimate on each folding node.

=========== ===================================================================
Cell        Wiring on the nets that matter (fF)
=========== ===================================================================
reeve_ota   folda 188.4, foldb 189.0, outn 103.0, outp 101.1, tail 64.3, cmc 59.4,
            inp 7.8, inn 6.7
reeve_cmfb  cmc 75.6, outn 38.5, outp 38.1
reeve_tgate a 8.6, b 8.1
=========== ===================================================================

The folding nodes gain most from their tracks over the six source rows (74 fF
to vdd and 37 fF to vbp on each) and from folda and foldb running side by side
(32 fF between them).

Loop of the drawn core
----------------------

``ota_core`` (``benches/ota_core``, generated by ``make ota-benches`` with the
other OTA benches) is ``ota_loop``'s differential part on the drawn cells
alone. It breaks the loop at the OTA gates in the clear configuration and in
the lightest update phase (phase 6), with the drawn OTA, CMFB, bias and
switches. Each switch of several units is that many ``reeve_tgate``
instances, because the drawn cell is one unit. Kit MIM capacitors stand for
the 0.1 pF pin load, the slicer's input (7.0 fF, from an AC run of the slicer
with its strobe low at tt) and the filter netlist's wire estimates.
``pm_deg`` is the worse of the two configurations, and the row ``core_pm``
holds it to 60 degrees.

The table gives ``signoff sim signoff/reeve_ota.toml ota_core --corner C``
on the extracted netlists and the same command with ``--schematic``.

=============== ========= ========= ========= =========
Figure          tt        ss_cold   ss_hot    ff_cold
=============== ========= ========= ========= =========
pm_deg          75.7      71.4      74.8      75.4
 on schematics  76.7      73.0      76.1      76.2
pm_clear_deg    75.7      71.4      74.8      75.4
pm_update_deg   87.6      84.7      86.8      88.2
ugf_clear_mhz   73.8      69.1      58.2      92.5
 on schematics  92.6      85.8      71.9      118.2
ugf_update_mhz  31.7      30.1      24.5      39.8
 on schematics  40.5      38.3      30.7      52.1
=============== ========= ========= ========= =========

The clear configuration sets the margin at every corner. Its crossover falls
by about a fifth on the extracted netlists. The switches account for much of
that, because each drawn unit switch carries 8 to 9 fF of its own wiring on
each terminal and each output carries 44 unit switches, about 0.4 pF in all
against the 0.8 pF compensation capacitor. The filter netlist's estimate of
2 fF of wire per switch connection is therefore low for switches drawn like
this unit. One ``ota_core`` run takes 12 to 16 s of CPU time, and the whole
``signoff run`` 43 to 55 s of CPU time (15 to 20 s of wall time).

Planted fault
-------------

``tests/faults/ota_via_misplaced.patch`` moves the via2 that joins the folda
spine to the input pair's folda track one track up, onto foldb. The folda
half of the pair is then cut from its folding source and the two folding
nodes are shorted. ``signoff extract`` reports the mismatch and DRC stays
clean. The fault is entered in ``signoff/reeve_ota.toml`` against
``lvs:reeve_ota`` and is rebuilt with ``make -s layout``. It can only be
judged once the wire estimates leave the schematic, since until then that
item fails without the fault too.
