# Start-up of the bias

The start-up devices below were built, drawn and measured, and are not in the design yet (Why the devices
are not in the design). The clear must last twice the time that the CMFB and the bias need to settle from the supply (Clear
length from the start-up of the CMFB). reeve_bias took 8.6 to 9.7 us to bring vbn to its value in the
startup runs (Bias start-up sets the clear), so the clear could not be shortened.

## Cause

Every branch of the bias is driven from iref, so there is no second operating point, but two small
currents drive large gates. While vbn is low the cascode-bias sink is off and vbcp sits near the
supply, so the cascode above the PMOS diode is off and only the 5 uA copy pulls vbp down across the
gates of the folding sources, over about 2 us. Once vbp is down, vbn rises, but vbcn climbs on 2.5 uA
across the gates of the NMOS cascodes at about 0.14 V/us. Until vbcn is up the cascode above the vbn
diode carries little, so vbn runs to the supply and the OTA's fixed sinks pull the outputs down.

## Start-up devices

Two LVT NMOS devices of W/L = 8/1, drawn in a row of their own (signoff/reeve_ota.toml passed drc and lvs
on that cell):

- xnshare, from vbp to vbcn with its gate on vbcp. While vbcp sits near the supply it moves the
  charge that vbp must lose into vbcn, which needs about as much.
- xnlift, from vdd to vbcn with its gate on vbn. It lifts vbcn whenever vbn runs a threshold above
  it, which is what vbn does while vbcn starves the diode's cascode. It is sized so that vbcn
  overshoots a little and falls back through its diode, which is faster than the climb on 2.5 uA.

In steady state the gate of xnshare lies 0.15 to 0.20 V below its source (vbcp below vbp and vbcn)
and the gate of xnlift 0.19 to 0.28 V below its source (vbn below vbcn) at the four corners.
Standard-threshold devices of the same size stopped vbcn near 0.7 V and left it short when vbn rose,
and 4/1 left it short as well. No current is added in steady state.

## Bench

A block deck written for the devices, and kept with them outside the design, holds one copy of the OTA
with its CMFB and bias in the clear configuration, with the filter's switch and wire loads, the pin loads and
the slicer on vbs, the CMFB clocked by bench sources from the end of the ramp, and the supply ramped over 1 us
through 0.5 ohm as in the whole-circuit fixture. It runs a renamed copy of a given reeve_bias in place of the
corner netlist's, because ngspice keeps the first definition of a subcircuit. It prints, for each node, the
time from the supply reaching 99% until the node stays within 2 mV (the output common mode 5 mV) of its mean
over the last clock, both as the node is and as its mean over one clock; the final values; the current of each
start-up device at the end; and the CPU time.

The clock mean is the figure to read. The CMFB's switching ripples vbn by 3.4 mV peak to peak at tt
in this bench, so the instantaneous figure of vbn, and at ss_hot of vbcn and vbcp, is the last
ripple peak that leaves the band, near the end of the run.

## Measurement

Corner environments of the model bench, 14 us runs (ff_cold before: 20 us, since its output common
mode had not settled by 14 us). Before: the corner netlist's reeve_bias, the drawing before the fix.
After: `make -s layout` and the fresh extraction, build/layout/reeve_bias.spice, through `--bias`.
Settled after, from the supply reaching 99%, mean over one clock, in us:

| Corner | | vbn | vbp | vbcn | vbcp | vbs | output common mode |
|---|---|---|---|---|---|---|---|
| tt | before | 8.15 | 6.40 | 10.29 | 8.42 | 6.54 | 10.58 |
| tt | after | 1.85 | 1.35 | 2.04 | 1.64 | 1.43 | 4.41 |
| ss_cold | before | 8.46 | 7.02 | 10.45 | 8.79 | 7.22 | 10.70 |
| ss_cold | after | 2.58 | 1.88 | 4.31 | 2.25 | 1.89 | 4.84 |
| ss_hot | before | 8.07 | 6.52 | 10.28 | 8.21 | 6.63 | 10.07 |
| ss_hot | after | 1.29 | 1.56 | 3.33 | 1.91 | 1.63 | 4.13 |
| ff_cold | before | 8.04 | 6.32 | 10.58 | 8.73 | 6.46 | 11.68 |
| ff_cold | after | 1.85 | 1.29 | 2.09 | 1.57 | 1.37 | 5.40 |

Final values, the same before and after to 0.1 mV at every corner:

| Corner | vbn | vbp | vbcn | vbcp | vbs |
|---|---|---|---|---|---|
| tt | 0.6999 V | 0.8019 V | 0.9349 V | 0.6215 V | 0.7227 V |
| ss_cold | 0.7336 V | 0.5315 V | 0.9584 V | 0.3795 V | 0.7575 V |
| ss_hot | 0.6880 V | 0.7115 V | 0.9724 V | 0.5105 V | 0.7172 V |
| ff_cold | 0.7091 V | 0.9112 V | 0.9025 V | 0.7485 V | 0.7267 V |

Start-up device currents at the end of the run, extracted cell: xnshare 62 aA, 2.2 aA, 4.0 fA and
0.23 aA, xnlift 7.1 aA, 0.009 aA, 0.14 fA and 0.29 aA at tt, ss_cold, ss_hot and ff_cold.

The same deck on the schematic gave the same figures within 0.2 us except vbcn at ss_hot, 2.00 us.
With the supply ramped over 0.1 us and over 10 us (schematic, run to 13 us after the ramp) every node
reached the same final value to 0.1 mV at every corner, so no ramp leaves the bias elsewhere. The
slowest node was vbcn: 3.88, 5.12, 4.32 and 2.70 us for the 0.1 us ramp and 3.40, 3.42, 3.56 and
3.22 us for the 10 us ramp, at tt, ss_cold, ss_hot and ff_cold. Each run took 14 to 26 s of one core.

## Open

vbcn misses the 2 us at ss_cold (4.3 us) and, on the extracted cell, at ss_hot (3.3 us). Near its
value it follows its diode with a time constant of about 1 us (2.5 uA into the gates of the NMOS
cascodes), so it needs to land within a few mV, and the start-up devices land it 15 to 40 mV low at
ss_cold. The output common mode settles 4.1 to 5.4 us after the supply, set by the CMFB's recovery
from the start-up of vbn. The clear length is to be set again from startup runs on this design.
Scaling the vbcn branch (xpcsrc and xncdiode together, which keeps vbcn) shortens the tail in
proportion: four times the current brought vbcn to 2.15 us at tt in this bench with another pair of
start-up devices, at 7.5 uA more in steady state.

## Whole circuit

With the devices, `signoff sim signoff/reeve.toml startup --corner C -j 1 --samples 0` at every corner (the tt
run beside one other simulation, the other three beside the last five runs of a CI run) gave, from the supply
reaching 99%:

| Corner | output common mode, 5 mV | mean over a clock | vbn, 2 mV | vbn, mean | vbp, 2 mV | startup_cm_mv | CPU time |
|---|---|---|---|---|---|---|---|
| tt | 4.783 us | 4.557 us | 3.293 us | 1.670 us | 1.292 us | 11.128 | 8.2 min |
| ss_cold | 5.145 us | 5.227 us | 3.489 us | 2.574 us | 1.893 us | 6.654 | 9.3 min |
| ss_hot | 4.983 us | 4.545 us | 3.484 us | 1.288 us | 1.481 us | 8.545 | 9.9 min |
| ff_cold | 4.743 us | 4.599 us | 3.289 us | 1.691 us | 1.210 us | 15.794 | 11.2 min |

Twice the slowest, 5.227 us at ss_cold, is 10.45 us, within the six-sample clear and more than five samples,
so the devices would bring the clear back within its rule but not shorten it. startup_cm moved by less than
0.05 mV at every corner.

## Why the devices are not in the design

In the clean-clone CI run of the design with the devices, the two fixed-seed mismatch samples of startup at
tt read 21.857 and 9.949 mV (startup_cm_mismatch, 20 mV), where the design without them reads 5.264 and
1.606 mV. Both devices are cut off by 0.15 V or more at every corner, so they do not move the output common
mode. But the kit draws its mismatch instance by instance, and two more devices in reeve_bias move every later
draw, so the two samples became two other draws of a spread that was already there: the output common mode at
the first strobe sits about 11.1 mV above vcm at tt with a sigma of about 8.4 mV under mismatch (note: startup_cm
at 21.3 mV in a mismatch sample), so about one draw in seven lies beyond 20 mV. The CI run was stopped once
the sample had failed. The balance of the CMFB has to come nearer vcm first, and the devices can then go in
(clear_length and startup_cm_spread in signoff/pending).
