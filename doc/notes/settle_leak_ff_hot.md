# ota_settle at 433 ns at ff, 85 C and 1.62 V

The crossings run (`signoff sim benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 1`) gave settle_ns 432.61 at ff_hot_1v62 (ff, 1.62 V, 85 C, res and cap low), against
the 160 ns row, and 440.52 ns in the later run of `make crossings`. Phase 8 with its 0.708 V step settled
in 47.97 ns at the same crossing. Only phase 9, with the 0.969 V step, missed. Every other crossing
settled in 41.95 to 70.64 ns.

## Cause

The bench then preset each phase from zero to the whole jump, so phase 9 ended at 0.969 V differential
with outn at 1.377 V. That is 0.154 V a side past the largest level that the filter reaches (0.661 V
differential, on x5 after the input step), and it left outn only 0.24 V below the 1.62 V supply.

The step settles within about 100 ns, and then the differential output creeps by about 2 mV a
microsecond until the end of the lengthened phase, so it stays outside the 0.97 mV band around the value
read 1 us after the edge. A rerun of the same deck that printed the nodes every 50 ns showed the creep
at constant rate with the summing nodes settled to 3.2 mV apart.

The bench holds no clear switch. The filter's two-unit clear switch runs from the summing node to the
output beside C1 only, and the phase 9 copy has no C1. The leak ran from outn to the summing node
through the bench's two off units between them, its copy of the short across C4 and its hold switch,
which keeps the OTA at its input common mode during reset. The gates of their LVT PMOS sit at the
supply, only 0.24 V above outn, and at ff and 85 C that small reverse drive lets them leak. A scratch op of one two-unit reeve_tgate, off, with 1.377 V and 0.886 V on its terminals
gave 4.2 nA at ff_hot_1v62, 23 pA at ss_hot and 0.03 pA at tt. The 4.2 nA into C4 (2.39 pF, in feedback
in phase 9) come to 1.8 mV a microsecond, close to the creep seen. Within the filter's range the same
op gives 49 pA with 1.231 V and 0.9 V on the terminals (outn at the filter's largest level) and 6 pA
with 1.143 V (vcm plus half of the largest level in the present bench).

## Fix

The leak was the bench's, because it drove the output past the filter's range. ota_settle now runs each
phase from the start to the end level of its largest real jump, as the synthesis prints them, and the
generator refuses a level past the filter's largest (OTA, CMFB and bias, Benches). Phase 9 now runs from
-0.482 to +0.486 V, so each output stays within about 0.25 V of its common mode.

At ff_hot_1v62 the new bench settled in 40.02 ns (phase 9, and 32.20 ns for phase 8) on the OTA whose
folding sources were still below the tail, from `signoff sim benches/crossings/reeve_crossings.toml
ota_settle -j 2 --out build/signoff/crossings_settle`. On the OTA whose folding sources carry more than the
tail, extracted and merged, with the deck's reset moved to the operating point, `make crossings
CROSSING_BENCHES=ota_settle` gave 41.57 ns (38.06 ns for phase 8). The same deck holds C5 at 0.661 V with
every switch of the filter on its plates off, and it drifts by 0.0217 mV a microsecond there
(hold_drift_mv_per_us), about 0.04 mV over the 2 us of one sample. That is the leak of the filter's own off
switches at its largest state, and it is small against the 0.1% band.
