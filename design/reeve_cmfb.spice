* reeve_cmfb: switched-capacitor common-mode feedback of reeve_ota
.subckt reeve_cmfb outp outn cmc vcm vref cm1 cm1_b cm2 cm2_b vdd vss

* sense capacitors
xsensep outp cmc sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.4 pF, against about 1.7 pF of sink gate on cmc (the two 76/2 CMFB sinks), so cmc follows about a third of the output common mode
xsensen outn cmc sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* matches xsensep

* refresh capacitors
xrefp topp botp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 0.1 pF, a quarter of the sense capacitor, to keep the refresh kick on the outputs small
xrefn topn botn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* matches xrefp

* charge to vcm and vref during cm1
xs1tp topp vcm cm1 cm1_b vdd vss reeve_tgate
xs1tn topn vcm cm1 cm1_b vdd vss reeve_tgate
xs1bp botp vref cm1 cm1_b vdd vss reeve_tgate
xs1bn botn vref cm1 cm1_b vdd vss reeve_tgate

* share with the sense capacitors during cm2
xs2tp topp outp cm2 cm2_b vdd vss reeve_tgate
xs2tn topn outn cm2 cm2_b vdd vss reeve_tgate
xs2bp botp cmc cm2 cm2_b vdd vss reeve_tgate
xs2bn botn cmc cm2 cm2_b vdd vss reeve_tgate
.ends reeve_cmfb
