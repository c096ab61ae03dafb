# A CMFB preset, and the bias start-up that sets the clear

Every whole-circuit run spends the six-sample clear (12 us) before the filter runs, and the clear was set by
the CMFB, which moves the output common mode by about a twentieth of its error each clock from power-up
(Clear length from the start-up of the CMFB). A preset of the CMFB in reset was built to let the clear
shrink to what the bias needs, and it was not kept.

## The preset

Both CMFB clocks were held on while `reset_n` is low, so the refresh switches tie each OTA output to vcm and
cmc to vref (vbn) while the clear holds the OTA in unity feedback. The cm1 gate took `reset_n` as a third
input, and the cm2 gate became an a21oi_1 forced on by a release flop (dfrbp_1 on the state clock, D and
RESET_B both `reset_n`), so cm2 stayed on for one state clock after the release. The logic bench checked both
lines on in reset, cm1 off with cm2 held in the clock of the release, and no overlap after it. A scratch copy of
the full transistor sequencer from t = 0 at tt, ss_cold and ff_cold showed neither line dipping at the release
and no overlap from the second clock on, and seq_gap at tt read 2.392, 4.318, 1.410 and 0.270 ns (least gap,
largest gap, lead, strobe lead) against 2.380, 4.313, 1.412 and 0.270 ns without it.

## What the startup runs showed

`signoff sim signoff/reeve.toml startup --corner C -j 1 --samples 0` with the preset and the six-sample clear,
the four corners at the same time, against the clean-clone CI run of the same design without it. Settled
after, from the supply reaching 99%:

| Corner | output common mode, 5 mV | mean over a clock | vbn, 2 mV | vbn, mean | vbp, 2 mV | startup_cm_mv | without preset | CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 10.381 us | 10.548 us | 8.752 us | 8.023 us | 6.384 us | 15.093 | 11.116 | 15.0 min |
| ss_cold | 11.117 us | 11.127 us | 9.667 us | 8.464 us | 7.123 us | 7.033 | 6.611 | 14.5 min |
| ss_hot | 10.386 us | 10.492 us | 8.578 us | 8.029 us | 6.400 us | 11.274 | 8.550 | 14.0 min |
| ff_cold | 10.739 us | 10.742 us | 9.113 us | 8.029 us | 6.211 us | 18.377 | 15.805 | 15.9 min |

The settling figures are within 0.2 us of those without the preset, and about twice what the clear-length
note measured on an earlier bias. The preset cannot shorten the clear while the bias is not up at the release,
and it costs startup_cm margin: the output common mode at the first strobe moves 0.4 to 4.0 mV further from
vcm, to 18.377 mV at ff_cold against the 20 mV row. During the reset vbn is still near 0.1 V, so the preset
charges the sense capacitors far from their running charge.

## Cause: the bias starts in three steps

A scratch copy of the startup run at tt with the preset, stopped at 9 us and saving vbcn, vbcp and cmc (430 s
of one core):

| Time | vbn | vbp | vbcn | vbcp | Output common mode |
|---|---|---|---|---|---|
| 1.0 us | 0.107 V | 1.338 V | 0.012 V | 1.398 V | 0.902 V |
| 2.5 us | 0.396 V | 0.855 V | 0.043 V | 1.378 V | 0.902 V |
| 3.5 us | 1.799 V | 0.797 V | 0.367 V | 0.099 V | 0.768 V |
| 5.5 us | 1.741 V | 0.805 V | 0.624 V | 0.103 V | 0.617 V |
| 7.0 us | 0.709 V | 0.805 V | 0.768 V | 0.595 V | 0.168 V |
| 9.0 us | 0.700 V | 0.802 V | 0.970 V | 0.621 V | 0.735 V |

While vbn is low, the cascode-bias sink of reeve_bias is off and vbcp sits near the supply, so the cascode above
the PMOS diode is off and only the 5 uA copy pulls vbp down, over about 2 us. Once vbp is down, vbn rises, but
vbcn has only 2.5 uA into its long diode and the gates of the NMOS cascodes, and it climbs at about 0.14 V/us.
Until vbcn is near its value the cascode above the vbn diode carries little, so the PMOS source drives vbn to
the supply from about 3 to 5.75 us. The fixed output sinks on vbn then pull the outputs down, to 0.17 V at 7 us.

## Fix

The preset was not kept, and the clear stays at six samples. By the rule of the clear-length note it would have
to last twelve samples (twice 11.117 us at ss_cold), with or without the preset. Six samples still end the
clear about 3 us after the output common mode has settled in these runs, and about 2 us after it for a reset
released as soon as the supply is up, and startup_cm holds at every corner, but not at twice the start-up.
reeve_bias needs a start-up path for vbcn and vbcp before a preset can shorten the clear (clear_length in
signoff/pending).
