Summing-node parasitics
=======================

The first filter network gave every coefficient capacitor its own switch to the summing
node, 39 switch units on each summing node. With the switch unit's measured 9.8 fF of
off-state terminal capacitance at tt, that is about 470 fF with wiring, against the
0.33 pF budget of the summing node together with the OTA input.

Capacitors that dump in the same phase now share their top plate. One switch (two
units for the larger groups) connects each dump group to the summing node, and the
group's top plate goes to vcm through one switch for each sampling phase in the group.
The signal plates of the capacitors that are not sampling float, so their charge is
kept, and bottom-plate sampling is unchanged because the shared vcm switch is on an
early line. The summing node now carries 18 units per side, about 216 fF by the
generator's estimate.

The shared top plate broke bottom-plate sampling for every capacitor of a group that is not sampled
last, because the plate returns to vcm in each sampling phase of the group and keeps the channel charge
of the earlier signal-side switches. Capacitors that sample in the same phase now share a top plate of
their own, joined to the group's plate on the dump line (see filter_step_excess.md).
