# An RC delay in the window stopped the sequencer

The first replacement for the delay chains of the window was an RC delay: a kit xhigh poly resistor
(sky130_fd_pr__res_xhigh_po_0p35, 4 and 5 um long) into a 7 um square MIM capacitor, and a kit buf_1. In a
deck of the buffered clock and one such delay it gave the chains' delays within 20% at the four corners, with
a third of their time points.

In the real decks it failed at the fast corners:

| Run | Corner | Result |
|---|---|---|
| `signoff sim signoff/reeve.toml seq_gap` | ss_cold, ss_hot | met (least gap 3.982 and 3.352 ns, largest 7.427 and 6.007 ns) |
| same | tt | no line turning on within 40 ns of a boundary |
| same | ff_cold | no line turning off at all in the judged sample |
| `signoff sim signoff/reeve.toml startup` | tt | the clear never ended, so no strobe |

## Cause

A scratch copy of the startup deck at tt, with the window nets saved, showed the state clock rising at only
23 of 87 clk edges. At the falling clk of 4.547 us, with the settle flop's clock and reset both inactive,
the flop's inverted output (the net that drives the resistor) read -7.54 V at one time point and stayed near
-1.2 V after it, so reopen_b stayed low and the state clock stopped. Every net of the deck showed the sign
alternation of trapezoidal ringing at that step. A deck of the flop and the RC alone, at tt with the same step
control, did not show it, and we did not find the mechanism inside the simulator. The resistor is the only
element that the RC added whose value depends on its own voltage: the kit's model makes the body resistance a
function of the voltage across it and of the substrate voltage.

## Fix

Each delay is a kit clkdlybuf4s50_1 whose weak output stage charges a MIM load, then a kit buf_1
(design/reeve_delay.spice). Without a resistor it behaves as the chains did, its delay follows the process, and
seq_gap and startup hold at every corner (doc/sequencer.rst).
