# The OTA transfer's .dc check failing in three mismatch samples

The first run of the ten mismatch samples of ook_model_mismatch (`signoff sim signoff/reeve.toml model
--corner tt -j 5`) lost samples 2, 5 and 7: the model bench stopped with "the sweep misses the .dc point at
0.0000 mV by 94.2 uV at the output, where the slope is 272.9" (109 uV at a slope of 168.9 and 31.4 uV at 170 in
the other two). The first planted-fault runs stopped the same way at tt, ss_hot and ff_cold.

## Cause

The transfer is swept as backward-Euler steps of 1 s, because every plain .dc point of the extracted OTA fails its
first Newton solve, and five .dc points check the sweep. The check compared each .dc point with the sweep
interpolated linearly between its time points, which ngspice places about 0.5 mV of input apart in the coarse
pass. In these samples the offset put the output at 0 V of input on the bend towards saturation (-1.20 V in
sample 2), where a chord 0.5 mV long lies up to about 0.1 mV of output from the curve. The simulations agreed;
the interpolation did not.

## Fix

The allowance of each check point now adds the chord error of the segment that holds it, the change of slope
between its neighbours times the segment's length over four, twice the bound for a curve of that bend
(`otaparams.chord_error`, with a known-answer test on a parabola and a failing case off a bend). The three
samples' saved sweeps then pass at 0.21, 0.20 and 0.08 of their allowance, and the rerun gave 32 of 32 bits in
each of the ten samples.
