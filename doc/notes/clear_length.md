# Clear length from the start-up of the CMFB

The clear must last twice the time the CMFB and the bias need to settle from power-up at the slowest
corner. With the two-sample clear of the first cut, the startup run at tt (`signoff sim
benches/whole/reeve_whole.toml startup --corner tt`) showed the output common mode still falling when the
clear ended, so two samples were too short.

## Cause

The OTA outputs follow the supply up while cmc is still low, so the output common mode starts near 1.4 to
1.5 V. The switched-capacitor CMFB then moves it by about a twentieth of the error at each clock (0.1 pF of
refresh against 0.8 pF of sense capacitance and about 1 pF of sink gate), which takes microseconds.

## Measurement and fix

A scratch copy of the startup deck at ss_cold, with the phase state compiled for a six-sample clear and run
to 18 us (2,466 s of one core), gave, from the supply reaching 99%:

| Signal | Band | Settled after |
|---|---|---|
| output common mode | 5 mV | 4.557 us |
| vbn | 2 mV | 2.392 us |
| vbp | 2 mV | 0.847 us |

The startup post script judges this up to two clocks before clr falls, because the windows close again one
clock before it. Twice 4.557 us is 9.11 us, so the clear lasts five samples (10 us) after release.

## Second measurement, at every corner

After the output sinks changed (doc/notes/cmfb_balance.md) and the phase count of the whole-circuit deck
was mended (doc/notes/whole_circuit_phase_count.md), `signoff sim signoff/reeve.toml startup --corner C -j 1`
ran at every corner with the five-sample clear, the four runs at the same time on one machine. Settled
after, from the supply reaching 99%, with the band around the node's value two clocks before clr falls:

| Corner | output common mode, 5 mV | vbn, 2 mV | vbp, 2 mV | startup_cm_mv | First strobe | CPU time |
|---|---|---|---|---|---|---|
| tt | 4.744 us | 2.746 us | 0.457 us | 13.273 | 14.637 us | 30.5 min |
| ss_cold | 4.376 us | 2.394 us | 0.822 us | 14.678 | 14.638 us | 31.0 min |
| ss_hot | 5.293 us | 2.752 us | 0.570 us | 18.925 | 14.638 us | 29.7 min |
| ff_cold | 4.742 us | 11.283 us | 0.312 us | 3.419 | 14.637 us | 33.1 min |

ss_hot is now the slowest corner: twice 5.293 us is 10.59 us, more than the five samples (10 us) that
follow the release. The clear therefore lasts six samples (12 us), which holds twice the start-up even for
a reset released as soon as the supply is up, and the first strobe moves to the 87th clk edge (16.64 us in
the fixture).

The ff_cold figure of vbn is not a settling: vbn ripples at the clock by 2.4 mV peak to peak there, as
the CMFB's capacitors switch against it, so a band of 2 mV around one instant of that ripple is left at
every clock. The startup post script now also prints each node's settling as a mean over one clock
(`NAME_mean_settle_us`, `reeve.measure.clock_average`). Its post run on the ff_cold record gives
4.269 us for the output common mode, 1.126 us for vbn and 0.408 us for vbp. The clear is set from the
instantaneous figure of the output common mode, the larger of the two.

## Third measurement, with the six-sample clear

The clean-clone CI run (`signoff run signoff/reeve.toml`, startup at every corner) with the six-sample clear
gave, by the same measures:

| Corner | output common mode, 5 mV | mean over a clock | vbn, 2 mV | vbn, mean | startup_cm_mv | First strobe |
|---|---|---|---|---|---|---|
| tt | 4.744 us | 4.248 us | 2.746 us | 1.293 us | 13.270 | 16.637 us |
| ss_cold | 4.376 us | 4.383 us | 2.394 us | 1.487 us | 14.679 | 16.638 us |
| ss_hot | 5.293 us | 4.119 us | 2.752 us | 1.320 us | 18.951 | 16.638 us |
| ff_cold | 4.565 us | 4.259 us | 13.283 us | 1.126 us | 3.424 | 16.637 us |

The output common mode at the first strobe moved by less than 0.03 mV against the five-sample runs, so what
is left of startup_cm is the balance of the CMFB (doc/notes/cmfb_balance.md), not the clear. ss_hot at
18.95 mV is the closest corner to the 20 mV row.
