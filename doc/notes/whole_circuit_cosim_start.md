# Whole-circuit deck with the event-driven phase state does not start

The startup bench, with the sequencer's phase state in d_cosim (Icarus) and its timing half as kit
transistors, was run at tt with `signoff sim benches/whole/reeve_whole.toml startup --corner tt`. It had
not finished 9 us of simulated time when signoff stopped it at 30 minutes. The same deck run alone for
3 us spent 123 s of one core and its transient still reported a reference time of 0.

Cause: not found yet. The transient never leaves its first time point, so the stall sits at power-up,
where the supply is 0 V and the bridges between the transistor state clock, d_cosim and the decode
inputs of the line gates switch for the first time.

Fix: open. The next step is a deck with the phase state alone between its bridges, driven by a ramped
supply, to see whether the bridges or the cosimulation hold the time step at zero.
