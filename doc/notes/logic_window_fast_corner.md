# The gap bench lost the sequencer state at ff_cold

The seq_gap run of the first shared-window sequencer at ff_cold gave a gap of -2.49 ns, no early line falling at every second boundary and no strobe at the edge after p11, while tt and ss_cold passed. A race between en_late falling and the state-clock tap was suspected.

## Cause

Two things were found, one in the window and one in the deck.

The old window closed en_late at tap 6 of its delay chain and clocked the state registers from tap 7, two parallel paths from the same clk. A scratch run of the split netlist at ff_cold with steps of at most 0.1 ns showed en_late falling only 0.2 ns ahead of clock_state, and the first decode reaching the late gates about 0.5 ns after en_late had fallen there. The order held in that run (gap 1.46 to 2.97 ns, lead 0.63 ns, strobe lead 0.20 ns), but nothing but matched delays kept it.

The failing signature came from the simulation itself. With a largest step of 1 ns or 2 ns, a scratch run of the new window at ff_cold took one step of 0.34 ns across a falling clk edge in which the buffered clk fell all the way, the end of the lead chain fell 1.7 ns early and bit 1 of the clear counter flipped with no edge on clock_state. The clear then ended early, and in the seq_gap run of the same netlist the sequencer sat in the clear for the whole judged window. A strobe lead of exactly 0 in the old run is what its script printed when neither strobe nor fb6e crossed in the window, so the state was not where the deck expected it there either.

## Fix

The window now orders its events by cause. The state registers are clocked from en_late itself, a settle flop on the same clock reopens both windows through a chain of seven cells, and the flop is cleared from the end of the lead chain, so the windows cannot reopen before the falling clk has opened them. The CMFB clocks each turn on only once the other's heavier complement has turned its switch off.

| Run at ff_cold (new window, 1433 transistors) | gap_min_ns | gap_max_ns | lead_min_ns | strobe_lead_ns | State |
|---|---|---|---|---|---|
| `signoff sim signoff/reeve.toml seq_gap --corner ff_cold`, largest step 2 ns | none | none | none | none | clear never ends |
| scratch, largest step 1 ns, 0 to 4.1 us | | | | | clear ends two clocks early |
| scratch copy of the deck with `.option method=gear` | 0.985 | 2.510 | 0.816 | 0.151 | correct |
| scratch copy of the deck with `.option trtol=1` | 0.947 | 2.470 | 0.841 | 0.173 | correct |
| scratch copy of the deck with a largest step of 0.25 ns | | | | | correct phases, strobe never rises |

The ff_cold row stays open. The runs with Gear integration or a tighter truncation-error tolerance keep the state but give a least gap of 0.95 to 0.99 ns, under the 1 ns of the specification, so the reopen chain needs one more cell, and the run with 0.25 ns steps shows strobe stuck low, which is not explained yet. The deck is to get a step control that keeps the state at ff_cold before ff_cold is judged again.
