# OTA gain under 66 dB at every hot crossing

The crossings run (`signoff sim benches/crossings/reeve_crossings.toml ota_loop ota_settle tgate_ron
slicer_decide -j 1`) gave dc_gain_db 52.29 at ff_hot_1v62, 53.28 at ss_hot_passives_low and 56.46 at
ss_hot_iref9, all at 85 C and 1.62 V. The sign-off row holds 66 dB at ss_cold alone, and the cold and
typical crossings gave 68.56 to 70.08 dB.

## Cause

It is the loss of headroom at 85 C and 1.62 V that already keeps the gain at 53.3 dB at ss_hot
(then in signoff/pending as ota_gain_ss_hot), where the PMOS cascodes at 1.2 V out leave saturation. The fast
process gives about the same figure, so the process corner does not cure it. A reference 10% low gave
56.46 dB against 53.27 dB at ss_hot in the sign-off run, most likely because less current needs less
overdrive.

## Fix

The output-stage change that holds 66 dB over vcm +- 0.35 V per side at every sign-off corner
(doc/notes/ota_gain_swing_hot.rst) fixed it here too: `make crossings` on the new stage gave 66.92 dB
at ff_hot_1v62, 67.39 dB at ss_hot_passives_low and 67.87 dB at ss_hot_iref9 (doc/crossings.rst).
