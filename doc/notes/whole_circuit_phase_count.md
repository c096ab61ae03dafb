# The phase state ran ahead in the whole-circuit deck

With the five-sample clear, the RTL lets clr fall at the 65th clk edge of the run, 12.64 us in (clk rises
from 1 us, rst_n is released at 2.2 us, then two synchronizer edges, one edge that starts the first sample
and five samples of eleven clocks), and puts the first strobe at the 76th edge, 14.64 us.

The whole-circuit startup runs of a clean-clone CI run (`signoff run signoff/reeve.toml`) did not:

| Corner | clr falls | First strobe |
|---|---|---|
| tt | 11.55 us, after a 2 ns glitch at 11.37 us | after the 13.5 us run |
| ss_cold | 9.37 us | 11.365 us |

filter_step and filter_ook place their input from a fixed first strobe time, so their runs in that CI run
could not be judged, and they were stopped after 76 minutes of one core each.

## Cause

The adc_bridge that feeds clock_state into d_cosim had two thresholds, 0.45 and 0.55 of the supply. Between
them it sends x, and Icarus takes both 0 to x and x to 1 as rising edges, so the state registers stepped
twice at every clock_state edge on which a time point of the analog solver fell inside the band, and once
where the solver stepped across it. Which edges those were depended on the step control, hence on the
corner. A clean pulse with 1 ns edges hid it: its breakpoints put time points at both ends of each edge and
none inside the band, so a scratch deck clocked that way counted right.

A deck of the sequencer alone (the cosimulated sequencer of the whole-circuit benches with the seq_gap line
loads, the fixture's supply ramp, clock and reset, `tran 1n 15u`) showed it, with the same 70 rising edges
of the transistor clock_state as of clk after the release at both corners:

| Bridge | Corner | clear falls | First p11 | First strobe |
|---|---|---|---|---|
| 0.45 and 0.55 of vdd | tt | 8.459 us | 10.278 us, then 12.278 and 14.096 (ten clocks) | 10.456 us |
| 0.45 and 0.55 of vdd | ss_cold | 8.461 us | 10.280 us | 10.456 us |
| one threshold, 0.5 of vdd | tt | 12.641 us | 14.459 us | 14.637 us |
| one threshold, 0.5 of vdd | ss_cold | 12.643 us | 14.461 us | 14.638 us |

Each run took 12.7 to 15.2 minutes of one core.

## Fix

The bridge has one threshold at half the supply, as a flop's clock input has, so it never sends x
(benches/common/reeve_sequencer_cosim.spice). The fixture now places the first strobe by the phase count
(`tstrobe0`, the 76th edge plus 1 ns), and the startup bench fails when its first strobe is more than a
quarter clock from that instant (`reeve.measure.check_first_strobe`, with tests), so a count that runs ahead
or behind can no longer pass unseen.
