# The gap bench lost the sequencer state at ff_cold

The seq_gap run of the first shared-window sequencer at ff_cold gave a gap of -2.49 ns, no early line falling at every second boundary and no strobe at the edge after p11, while tt and ss_cold passed. The redesigned window (state clocked from en_late, settle flop and reopen chain) then sat in the clear for the whole judged window at ff_cold, and scratch copies of the deck with other step controls either kept the state with a least gap just under 1 ns or lost the strobe.

## Cause

The deck's step control, and a reopen chain one cell short.

With ngspice's default truncation-error tolerance (trtol 7), the step control crosses a clk edge in single steps of 0.1 to 0.35 ns, while the internal nodes of a flop switch in some tens of picoseconds. A master-slave latch can then settle in the wrong state within one step. The full deck showed this as bit 1 of the clear counter flipping with no edge on clock_state (largest step 1 or 2 ns), and a scratch copy with Gear integration showed the strobe flop set at the falling clk in mid-p11. That flop was then already high at the edge that ends p11, which is the signature of strobe never rising. Nothing in the circuit races there, because p11 changes about 2.5 ns after the rising clk, far from both clk edges.

A scratch deck of three dfrtp_1 flops on the seq_gap clk driver at ff_cold, with D changing 3 ns after a rising clk, shows the same failure in isolation. Over 6 us, the reference run with a largest step of 10 ps has 86 flop output transitions.

| Step control of the flop deck | Transitions | Worst crossing error | CPU time |
|---|---|---|---|
| default (trtol 7, largest step 2 ns) | 70, wrong | | 4.6 s |
| largest step 0.25 ns | 46, wrong | | 13.5 s |
| Gear integration | 86 | 0.43 ns | 4.7 s |
| largest step 0.1 ns | 86 | 0.09 ns | 37.9 s |
| largest step 0.05 ns | 86 | 0.04 ns | 64.4 s |
| trtol 1 | 86 | 0.04 ns | 6.3 s |
| Gear integration and trtol 1 | 86 | 0.02 ns | 6.0 s |
| reference, largest step 10 ps | 86 | | 322 s |

Gear integration keeps the flops' states there but moves their edges by up to 0.43 ns, which is why its copy of seq_gap gave figures 0.1 to 0.2 ns off those of the trtol 1 copy. A rerun of the full deck at ff_cold with a largest step of 0.25 ns kept the strobe this time, but the flop deck shows that such steps still lose edges.

The trtol 1 copy of the seven-cell window gave a least gap of 0.947 ns at ff_cold, so the reopen chain was also one cell short.

## Fix

The seq_gap deck runs with `.option trtol=1`, a tighter truncation-error tolerance, and keeps its largest step of 2 ns. The reopen chain has eight cells.

| `signoff sim signoff/reeve.toml seq_gap --corner ff_cold` | gap_min_ns | gap_max_ns | lead_min_ns | strobe_lead_ns | CPU time |
|---|---|---|---|---|---|
| seven-cell reopen chain, default step control | none | none | none | none | 8.0 min (wall) |
| eight-cell reopen chain, trtol 1 | 1.183 | 2.676 | 0.865 | 0.175 | 17.0 min |

A scratch copy of the eight-cell deck with Gear integration and trtol 1 together, the most accurate setting of the flop deck, gave 1.185, 2.668, 0.858 and 0.176 ns at ff_cold (26 min of CPU time), within 10 ps of the trtol 1 run. The other corners are in doc/sequencer.rst.
