# ota_settle at 433 ns at ff, 85 C and 1.62 V

The crossings run (`signoff sim benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 1`) gave settle_ns 432.61 at ff_hot_1v62 (ff, 1.62 V, 85 C, res and cap low), against
the 160 ns row. Phase 8 with its 0.708 V step settled in 47.97 ns at the same crossing. Only phase 9, with
the 0.969 V step, missed. Every other crossing settled in 41.95 to 70.64 ns.

## Cause

The step settles within about 100 ns, and then the differential output creeps by about 2 mV a
microsecond until the end of the lengthened phase, so it stays outside the 0.97 mV band around the value
read 1 us after the edge. A rerun of the same deck that printed the nodes every 50 ns showed the creep
at constant rate with the summing nodes settled to 3.2 mV apart. The step leaves outn at 1.377 V, only
0.24 V below the 1.62 V supply on the gates of the off PMOS switches from that output to the summing node
(the two clear units, and the bench's own hold switch). LVT PMOS at ff and 85 C leak through that small
reverse gate drive. A scratch op of one two-unit reeve_tgate, off, with 1.377 V and 0.886 V on its
terminals gave 4.2 nA at ff_hot_1v62, 23 pA at ss_hot and 0.03 pA at tt. The 4.2 nA into C4 (2.39 pF, in
feedback in phase 9) come to 1.8 mV a microsecond, close to the creep seen. Phase 8 leaves that output about 0.13 V lower,
which gives the PMOS more reverse gate drive.

## Fix

Not fixed yet. The leak is real in the filter too, as the clear switch sits across every integrator,
so it acts as a leaky integrator at ff and hot with a high output at low supply. Candidates are a clear
switch of two halves with their middle held at vcm while off, or standard-threshold PMOS in the clear
switch alone, which is on only in clear. The crossing stays a miss until one of them is measured.
