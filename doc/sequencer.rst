Sequencer
=========

``reeve_sequencer`` (``rtl/reeve_sequencer.sv``) runs the eleven phases of the
filter from the 5.5 MHz ``clk``. Its registered state is small: a 4-bit phase
counter, a two-flop release synchronizer, a 4-bit clear-length counter and the
strobe and data flops. Every line of ``doc/phase_lines.rst`` is decoded from
that state and gated by one of two enable windows that the whole sequencer
shares, so all lines fall and rise on the same few instants of each clock.
The netlist is kept small because the whole-circuit benches simulate it at
transistor level in ngspice.

Phase counter and decode
------------------------

Bit 3 of the counter is the half of the sample and bits 2:0 are the step
within it. A phase and the one five later differ in bit 3 only, which keeps
the decode of fb1 to fb5 to three bits.

============ ========== ======================================
Phases       Counter    Note
============ ========== ======================================
p1 to p5     0 to 4     first half
p6 to p10    8 to 12    second half
p11          5          last phase, also the reset value
illegal      6, 7, 13,  start a new sample (p1) at the next edge
             14, 15
============ ========== ======================================

Every state with a step above 4 goes to p1 at the next edge, so the counter
leaves any illegal state within one clock. The decode is combinational
(``at_step`` for the five steps, ``p11``, and the OR of each line), so it can
glitch for a few hundred picoseconds after the state changes. The enable gate
of each line hides that.

Reset and clear
---------------

The state lives in ``reeve_phase_state`` (``rtl/reeve_phase_state.sv``) and the
timing half in ``reeve_sequencer_drive`` (``rtl/reeve_sequencer_drive.sv``), and
``reeve_sequencer`` joins the two. ``rst_n`` clears the synchronizer at once
and is released through its two flops. The counter leaves reset at p11, so the
first edge after the release starts a whole sample. ``cleared`` counts the
sample starts while ``clear`` is asserted, and ``clear`` falls at sample start
``CLEAR_SAMPLES + 1``, so the clear lasts ``CLEAR_SAMPLES`` whole samples (two,
a first cut until the startup bench has measured the CMFB and bias settling)
and the first normal phase is a p1. While ``clear`` is asserted, p1 to p11 are
held low and fb1, fb1e, sh6, clr, every vcm*e line and every dmp line are
selected. ``hold`` keeps both enable windows open through the clear, so those
lines stay steady, and falls one clock before the clear ends, so that the clear
lets go inside a gap.

Clocks and enable windows
-------------------------

``reeve_window`` (``rtl/reeve_window.sv``) buffers ``clk`` and passes it down a
chain of fifteen clkdlybuf4s50_1 cells, all kept through synthesis. With the
buffered clock as tap 0:

============== ======================================= ==================================
Signal         Made from                               Low (or active)
============== ======================================= ==================================
en_early       NAND of tap 0 and NOT tap 15            from the rising clk to tap 15
en_late        NAND of tap 6 and NOT tap 15            from tap 6 to tap 15
clock_state    tap 7 through clkbuf_2                  clocks the synchronizer and counters
cm1            tap 0 AND tap 15                        high from tap 15 until clk falls
cm2            NOT tap 0 AND NOT tap 15                high from tap 15 falling until clk rises
============== ======================================= ==================================

Every early line is its decode AND en_early and every late line its decode
AND en_late. Both windows fall before ``clock_state`` rises and rise together
at tap 15, well after the registers and the decode have settled, so the old
phase is switched off, early lines first, and the new phase is switched on at
one instant. The six taps between the two falling edges are the early lead,
and the eight taps from tap 7 to tap 15 cover clock-to-output and decode at the
slow corner. A line that stays selected across a boundary (sh6 from p1 to p5,
and the clear lines during the clear) dips low in each gap. Its switch only
re-closes onto a shorted or cleared capacitor, so this does no harm, and the
heaviest lines do not even cross vdd/2 in the dip.

We use clkdlybuf4s50_1 rather than the dlygate4sd cells, because the kit's ss
model bin of the long PMOS in dlygate4sd3_1 has negative parameters and gives
a shorter delay at ss than at tt.

The strobe and data flops take ``clk`` itself, ahead of the chain, so strobe
rises before fb6e falls at the edge that ends p11. Strobe stays high for one
clock, and data takes ``q`` at the rising edge that ends strobe.

Line drivers
------------

Each line is one ``reeve_line`` (``rtl/reeve_line.sv``): a NAND2 of decode and
enable, a small inverter to a second internal net, and two final inverters,
one for the line from the NAND output and one for the complement from the
second net. The complement carries the PMOS gates of the switches, about six
times the load of the line, and is driven by a plain kit inverter sized at
about 160 fF a unit of drive (inv_1 to inv_8). The line is driven by a kit
clock inverter (clkinv_1, or clkinv_2 on the three heaviest lines), whose wider
PMOS and narrower NMOS bring the line's falling edge closer to the slow rising
edge of the complement, and its rising edge closer to the complement's fall.

The loads come from the seq_gap estimate: 9 fF of NMOS gate on the line and
55 fF of PMOS gate on the complement for each reeve_tgate unit, plus wire. The
heaviest lines (smp6, vcm6e and clr, about 1.3 pF on the complement) get inv_8.

Synthesis and netlist
---------------------

``make rtl`` runs Yosys (``rtl/synth.tcl``) onto sky130_fd_sc_hd with the tt
Liberty and writes ``build/rtl/reeve_sequencer.v``. The low-power isolation
cells are excluded, because they need a second supply, and constants become
conb_1 tie cells. ``reeve.gatenet`` then writes
``build/rtl/reeve_sequencer.spice``, a ``.subckt reeve_sequencer`` with the
port order of ``doc/phase_lines.rst`` and ``vdd vss`` last, with each kit cell's
pins mapped by name. It prints the number of kit cells and transistors (the X
lines of each used cell in the kit's SPICE library), and writes the same on the
netlist's first line.

================================== ======= ============
Part                               Cells   Transistors
================================== ======= ============
line gates and drivers (36 lines)  144     590
flops                              12      344
decode, counters and tie cell      54      323
clock buffers, chain and windows   23      164
cm1 and cm2                        8       26
strobe driver                      1       6
whole sequencer                    242     1453
================================== ======= ============

The flops, counters and decode take about 670 transistors before any
line is driven, and the line drivers are sized for about 20 pF of switch gates
in all, so the netlist stays near 1450 transistors rather than 1000.

Verification
------------

``make -s logic-bench`` builds and runs two benches on the RTL with the kit's
functional Verilog models of the instantiated cells, and prints
``failures`` and ``unknown_outputs``. It exits non-zero if either simulator
fails to build or run. The functional models have no delay, so the windows
are invisible there and the benches check the logic only.

``rtl/tb_sequencer.sv`` (Verilator) checks every line, every complement,
``strobe`` and ``data`` in each half of every clock against a reference model
of the schedule. It runs through reset, the clear, five samples with a random
``q``, a forced value of each of the 16 counter states followed by 14 clocks,
and a second reset in mid-sample. ``rtl/tb_reset.sv`` (Icarus) starts with every
register unknown, asserts ``rst_n`` and counts the outputs that are x or z with
reset asserted and at each half clock for 120 clocks after the release.

The planted fault ``tests/faults/sequencer_phase_swap.patch`` swaps steps 1 and
2 of the step decode, which swaps p2 with p3 and p7 with p8.

The ``seq_gap`` bench simulates the transistor netlist with ``clk`` from a kit
buffer on a 1 ns-edge pulse and ``rst_n`` released between the third and
fourth edges, with every line loaded by its estimate. It judges the twelve
phase boundaries from the p1 where the clear lets go (the 94th edge) to the
next p1, at vdd/2. The gap runs from the last late line or complement turning
its switch off to the first line or complement of the next phase turning one
on, the lead from the last early crossing to the first late one, and the
strobe lead from strobe rising to fb6e falling.

Results on the schematic gate netlist (1453 transistors), with the wall time
of each ``signoff sim signoff/reeve.toml seq_gap --corner CORNER`` run on one
core of a shared machine:

========= ============ ============ ============ ================ ===========
Corner    gap_min_ns   gap_max_ns   lead_min_ns  strobe_lead_ns   Wall time
========= ============ ============ ============ ================ ===========
tt        1.97         3.73         1.33         0.36             11.0 min
ss_cold   3.39         6.60         2.24         0.22             11.1 min
ff_cold   -2.49        2.88         0.78         0                13.6 min
========= ============ ============ ============ ================ ===========

At ff_cold every second boundary from the third on (p2 to p3, p4 to p5 and so
on) has no early line falling in its window and a line turning on 2.5 ns
before the last late line turns off, and strobe does not rise at the edge
after p11. The other boundaries there give a gap of 1.27 to 1.36 ns and a lead
of 0.78 ns. The cause is not settled yet, so ff_cold is an open failure of this
bench.

================================= ============ ================================
Check                             Result       Run
================================= ============ ================================
failures, clean RTL               0            ``make -s logic-bench``
unknown_outputs, clean RTL        0            ``make -s logic-bench``
failures, phase swap applied      1008         on a copy, after ``patch -p1``
================================= ============ ================================
