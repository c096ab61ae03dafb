# A cascode-bias fault that the thd row did not catch

The planted fault for the model's thd row is a PMOS cascode bias that starves the output at full swing. The
first two versions of the patch were not caught:

- The PMOS cascode gate's diode drawn ten times wide (w=14) raised vbcp by about 0.15 V. That lowers the folding
  nodes instead of the output's ceiling: the folding sources lost their headroom and the OTA's gain fell to about
  52 dB at every output level at ss_cold, so the transfer stayed straight and thd read -84.8 dBc there.
- The diode drawn at twice its length lowered vbcp by about 0.12 V, and the gain at +-0.66 V fell to 58.8 dB at
  ss_hot against 74.6 dB at 0 V, but thd read only -88.4 dBc.

## Cause

The output's ceiling is the PMOS cascode's gate plus its threshold, so a starving fault must lower vbcp, and the
filter tolerates a large loss of gain at the ends of the swing: with the 0.8 Vpp sine at 20 kHz the model's x5
reaches 0.55 V, the output 0.38 V and the other states 0.29 V or less, and a gain still above 45 dB at +-0.66 V
keeps thd under -60 dBc (-60.9 dBc with
the diode four times long, gains of 74.2, 68.8, 52.1 and 45.1 dB at 0, 0.33, 0.5 and 0.66 V at ss_hot).

## Fix

The patch draws the diode at six times its length (vbcp 0.3 to 0.4 V lower). At ss_hot the gain is 72.6 dB at
0 V, 53.2 dB at +-0.33 V and 43.4 dB at +-0.66 V, and thd reads -53.2 dBc, which fails the row. The other corners
keep more headroom (-78.5 dBc at ss_cold, -95.4 at tt, -110.2 at ff_cold), so only ss_hot catches it.
