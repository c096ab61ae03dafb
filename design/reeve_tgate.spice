* reeve_tgate: LVT transmission gate, units wide
.subckt reeve_tgate a b en en_b vdd vss units=1
* One stripe per device, so a wider switch keeps the unit's 0.29 um diffusions and only its
* perimeter's two ends (0.58 um) do not scale with units.
* 394 ohm at 0.6 V alone for one unit at ss_cold, carries the low half of the range
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={5*units} l=0.15 ad={1.45*units} as={1.45*units}
+ pd={10*units+0.58} ps={10*units+0.58}
* body effect leaves the NMOS near off at vcm, so the PMOS holds 1.46 kohm worst for one unit at ss_cold
xp a en_b b vdd sky130_fd_pr__pfet_01v8_lvt w={16*units} l=0.35 ad={4.64*units} as={4.64*units}
+ pd={32*units+0.58} ps={32*units+0.58}
.ends reeve_tgate
