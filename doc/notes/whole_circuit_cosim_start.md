# Whole-circuit deck with the event-driven phase state did not start

The startup bench, with the sequencer's phase state in d_cosim (Icarus) and its timing half as kit
transistors, was run at tt with `signoff sim benches/whole/reeve_whole.toml startup --corner tt`. It had
not finished 9 us of simulated time when signoff stopped it at 30 minutes. The same deck run alone for
3 us spent 123 s of one core and its transient still reported a reference time of 0.

## Cause

The Icarus bridge of this ngspice (ngspice-45, ivlng) does not leave the first time point when the
cosimulated module's output vector is 33 bits wide and an inner bit of it is high. Found with scratch
decks holding only two pulse sources, an adc_bridge and d_cosim, run for 100 ns:

- a flip-flop reset high, placed at each bit of a 33-bit output vector: bits 0 and 32 ran, bits 1 to
  31 stalled;
- the same flop at bit 3 of vectors of 4, 8, 16, 31, 32, 36 to 41, 48 and 64 bits ran, and of 33, 34,
  35 and 65 bits stalled;
- at 32 bits, each of the 32 positions ran.

The phase state's vector was 33 bits (reset_n, 6 + 6 + 6 + 5 + 5 decode lines, sh6, clear, hold and
p11), and its counter leaves reset at p11 with an inner bit high, so the run stood at t = 0.

A second trap seen on the way: a module compiled with no `timescale` at all gave outputs that never
changed under d_cosim. The cosim wrapper carries `timescale 1ns / 1ps`.

## Fix

The cosim wrapper sends 32 bits. p11 is no longer sent: the decode makes it equal to dmpe_d[6], and
the whole-circuit fixture wires the strobe flop's p11 input to that net. The scratch deck of the phase
state alone then ran 10 us in 0.1 s and gave its first p11 at 8.456 us.
