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
``CLEAR_SAMPLES + 1``, so the clear lasts ``CLEAR_SAMPLES`` whole samples and
the first normal phase is a p1. Six samples (12 us) were set as twice the
5.29 us that the output common mode took to come within 5 mV of its final value
from power-up at ss_hot, on an earlier bias (``doc/notes/clear_length.md``).
On the present bias the output common mode takes 10.4 to 11.1 us, because vbn
reaches the supply while vbcn starts, so the bias start-up and not the CMFB now
sets the clear, and six samples are less than twice that (note: A CMFB preset,
and the bias start-up that sets the clear). While ``clear`` is asserted, p1 to p11 are
held low and fb1, fb1e, sh6, clr, every vcm*e line and every dmp line are
selected. ``hold`` keeps both enable windows open through the clear, so those
lines stay steady, and falls one clock before the clear ends, so that the clear
lets go inside a gap.

Clocks and enable windows
-------------------------

``reeve_window`` (``rtl/reeve_window.sv``) orders the events of each clock by
cause rather than by matched delays, so that the order holds at every corner.
The buffered ``clk`` (``lead_early``) drives the lead delay, whose output is
``lead_late``. A settle flop (dfrbp_1, D tied high) is clocked with the state
registers and cleared while ``lead_late`` is low, and its inverted output
drives the settle delay to ``reopen_b``.

Each delay is one ``reeve_delay`` (``design/reeve_delay.spice``): a kit
clkdlybuf4s50_1 whose weak output stage charges a MIM load, and a kit buf_1
that restores a sharp edge. The load sets the delay, so it follows process,
supply and temperature as a chain of delay cells does. A 12 um square
(about 300 fF) gives the rising delay of the earlier seven-cell lead chain at
tt and ff_cold and up to 22% more at ss, and a 14 um square covers the
eight-cell reopen chain's falling delay at every corner. The loaded cell
spreads more over the corners than the chains did (2.9 times from ff_cold to
ss_cold against 2.2), which leaves seq_gap with 0.24 ns over the least gap
at ff_cold and 0.21 ns under the largest gap at ss_cold.

============== ========================================= ====================================
Signal         Made from                                 Event at each rising clk
============== ========================================= ====================================
en_early       NAND of clk, reopen_b and NOT hold        falls with clk
en_late        NAND of lead_late, reopen_b and NOT       falls one lead delay after en_early
               hold
clock_state    NAND of en_late and the late request      rises once en_late has fallen
               delayed by one cell
reopen_b       settle flop through the settle delay      falls clock-to-output plus one
                                                         settle delay after clock_state,
                                                         and both windows rise together
cm2            cm1_b AND reopen_b delayed by one cell    on once cm1_b has risen, off one
                                                         cell after the windows reopen
cm1            NAND of clk and (reopen_b delayed OR      off with clk, on once cm2_b has
               NOT cm2_b)                                risen
============== ========================================= ====================================

Every early line is its decode AND en_early and every late line its decode
AND en_late. The state registers take their clock from en_late itself, so
the decode can only change once the late gates are already closed. The
settle delay starts at the settle flop, whose clock-to-output tracks that of
the state registers, and it covers the decode at every corner. The settle flop
is cleared from ``lead_late``, so ``reopen_b`` rises again only after the
falling clk has already opened both windows. The lead delay sets the early
lead, and the settle delay with the flop sets the gap. The lines themselves
turn off about 1 ns slower than they turn on at ff_cold (the heavy
complements rise through hvt PMOS), and the two delays are sized to cover that.

While ``hold`` is high (the clear, up to its last clock) both windows stay
open and the clear lines do not dip. ``clock_state`` then follows the late
request, which is not gated by ``hold``. Its one-cell delay makes sure that
with ``hold`` low the state clock still rises from ``en_late``, and a glitch of
``hold`` cannot reach the state clock.

The CMFB clocks take the gap. cm2 connects the refresh capacitors to the OTA
outputs from just after the rising clk until shortly after the windows
reopen, and cm1 recharges them for the rest of the period, so the second part
of each phase sees no CMFB switching on the outputs. Each clock turns on only
once the other's heavier complement has turned its switch off. The cm1 line
has its two outputs swapped, so that its gate is the NAND of clk and its
hold-off term.

We use clkdlybuf4s50_1 rather than the dlygate4sd cells, because the kit's ss
model bin of the long PMOS in dlygate4sd3_1 has negative parameters and gives
a shorter delay at ss than at tt. Besides the two loaded ones, one plain
clkdlybuf4s50_1 delays the late request and one the end of cm2.

The delays were chains of seven and eight clkdlybuf4s50_1 cells before. Every
cell's two edges a clock made ngspice take short steps, and in the whole-circuit
runs the chains drew 58% of all time points (doc/notes/whole_circuit_runtime.rst).
An RC delay on the kit's xhigh poly was tried first and dropped
(doc/notes/window_rc_delay.md).

The strobe and data flops take ``clk`` itself, ahead of the windows, so
strobe rises before fb6e falls at the edge that ends p11. Strobe stays high
for one clock, and data takes ``q`` at the rising edge that ends strobe.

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
line gates and drivers (36 lines)  144     692
flops                              10      284
decode, counters and tie cell      59      377
clock input, delays, windows and   13      88
state clock
cm1 and cm2                        11      42
strobe driver                      1       6
whole sequencer                    238     1489
================================== ======= ============

``make rtl`` prints 238 cells and 1489 transistors for the whole sequencer and
173 cells and 928 transistors for ``reeve_sequencer_drive``, the timing half
that the whole-circuit benches keep as transistors. The two ``reeve_delay``
cells count as one cell each, with the 12 transistors of their kit cells.
The flops, counters and decode take about 660 transistors before any line is
driven, and the line drivers are sized for about 20 pF of switch gates in all.

For simulation the netlists instantiate copies of the kit cells whose fingers
are exactly parallel, named ``reeve_hd__`` and the kit cell's suffix (for
example ``reeve_hd__inv_8``), and carry their definitions after the project
cells. Each set of parallel fingers is one kit device there, with the finger's
``w`` and ``l``, ``m`` the finger count and the kit's ``mult`` the same count.
The kit's MOS models scale the corner threshold shift by narrow-width factors
of the instance's ``w``, so a device of summed width (``nf`` fingers, as the
OTA's drawn fingers are written) would move the corners, while ``m`` keeps the
finger's width in every formula and ``mult`` gives the mismatch sigma of the
finger count. The copies need names of their own because signoff supplies the
kit's cells to every deck and drops a deck's own copies of them. ngspice then
evaluates 1128 devices for the whole sequencer and 572 for the timing half, and
the first line of each netlist gives both counts. The copies match the kit
cells' delays and input capacitance within 0.01% at tt, ss_hot and ff_cold
(note: The sequencer's kit cells simulate with their parallel fingers merged).

Verification
------------

``make -s logic-bench`` builds and runs two benches on the RTL with the kit's
functional Verilog models of the instantiated cells, and prints
``failures`` and ``unknown_outputs``. It exits non-zero if either simulator
fails to build or run. The functional models have no delay, so the windows
and the cm2 pulse are invisible there, and the benches check the logic only:
cm1 on and cm2 off in each half of the clock, and never both on once settled.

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
buffer on a 1 ns-edge pulse and ``rst_n`` released just before the first edge,
with every line loaded by its estimate. The clear lets go at the 69th edge.
The bench keeps only the sample after that, the twelve boundaries from its
first p1 (the 80th edge) to the next one, which skips the clear-to-p1
boundary where fb1 and the clear lines do not switch. ngspice writes the
lines of that window with ``wrdata``, and ``benches/seq_gap/seq_gap_post.py``
judges them at vdd/2 with ``reeve.gaps``. The gap runs from the last late line
or complement turning its switch off to the first line or complement of the
next phase turning one on, the lead from the last early crossing to the first
late one, and the strobe lead from strobe rising to fb6e falling at both
edges that end a p11.

The deck runs with a truncation-error tolerance of 1 in place of ngspice's
default of 7 (``.option trtol=1``) and a largest step of 2 ns. With the
default, the step control crossed clk edges in single steps of 0.1 to 0.35 ns,
and a flop could settle in the wrong state within one step, so the ff_cold run
lost its state (see the note on the gap bench at the fast corner). The deck now
takes about 3,200 time points for each simulated microsecond of the judged
window, three times as many as before.

The seq_gap rows of ``signoff/reeve.toml`` hold the figures below to the rules
of ``doc/phase_lines.rst`` at every corner, and the strobe lead to at least zero.
Results of the clean-clone CI run (``signoff run signoff/reeve.toml``) on the
schematic gate netlist (1441 transistors), with the six-sample clear and the line
loads of the network with one switch pair a switch. The time is the wall time of
each run from its files, with at most nine simulations on eight cores; a run of
seq_gap at ff_cold on its own (``signoff sim signoff/reeve.toml seq_gap --corner
ff_cold -j 1``, ``/usr/bin/time``) took 30.4 minutes of CPU and gave the same
figures to 5 ps.

========= ============ ============ ============ ================ ===========
Corner    gap_min_ns   gap_max_ns   lead_min_ns  strobe_lead_ns   Time
========= ============ ============ ============ ================ ===========
tt        1.951        3.874        1.440        0.270            34.5 min
ss_cold   2.965        6.386        2.211        0.313            34.4 min
ss_hot    3.152        5.816        2.438        0.426            32.1 min
ff_cold   1.190        2.861        0.758        0.176            36.5 min
========= ============ ============ ============ ================ ===========

The post script also prints the CMFB clocks of the same runs, as the time
after the rising ``clk`` at which the line or its complement crosses vdd/2,
over the twelve judged boundaries:

========= ================== ================== ================== ==================
Corner    cm1 and cm1_b off  cm2 and cm2_b on   cm2 and cm2_b off  cm1 and cm1_b on
========= ================== ================== ================== ==================
tt        0.41 to 0.79 ns    1.26 to 1.44 ns    6.68 to 7.32 ns    8.07 to 8.26 ns
ss_cold   0.58 to 1.36 ns    2.25 to 2.38 ns    10.75 to 11.99 ns  13.43 to 13.59 ns
ss_hot    0.63 to 1.16 ns    1.88 to 2.18 ns    10.24 to 11.06 ns  12.23 to 12.65 ns
ff_cold   0.30 to 0.66 ns    0.98 to 1.09 ns    4.73 to 5.33 ns    5.88 to 5.94 ns
========= ================== ================== ================== ==================

The refresh lasts to 12 ns after the edge at ss_cold, twice the 6 ns that the
ota_settle bench first assumed. That bench now runs its CMFB clocks at the
latest edges of this table, rounded up (``doc/ota.rst``).

================================= ============ ================================
Check                             Result       Run
================================= ============ ================================
failures, clean RTL               0            ``make -s logic-bench``
unknown_outputs, clean RTL        0            ``make -s logic-bench``
failures, phase swap applied      1008         on a copy, after ``patch -p1``
================================= ============ ================================
