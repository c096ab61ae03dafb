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
