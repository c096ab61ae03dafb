* reeve_bias: cascode biases of the OTA and the slicer source gate
* iref sinks 10 uA from a source to vdd into the NMOS reference diode.
.subckt reeve_bias iref vbn vbcn vbp vbcp vbs vdd vss

* reference diode and its copy into the PMOS diode
xnref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA unit, 2.5 uA/um at L = 1, gm/ID near 13
xncopy vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit, 5 uA into the PMOS diode

* PMOS source gate, cascoded so the diode sits at the Vsd of the folding sources
xpdiode pmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=1 nf=12 ad=12.18 as=12.18 pd=84.58 ps=84.58
* 5 uA in twelve 3.5/1 fingers, the density of the OTA folding sources (0.12 uA/um)
xpdcas vbp vbcp pmid vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=8 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 5 uA in eight 3.75 um fingers, near the density of the OTA PMOS cascodes (0.18 uA/um)

* NMOS source gate, its own diode so that the bench pin stays off the OTA tail
xpnsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=1 nf=24 ad=24.36 as=24.36 pd=168.58 ps=168.58
* 10 uA, 24 fingers
xndcas vbn vbcn nmid vss sky130_fd_pr__nfet_01v8 w=33.33 l=4 nf=5 ad=9.67 as=9.67 pd=67.24 ps=67.24
* 10 uA in five fingers of the OTA NMOS cascodes, near their density (2 uA a finger)
xndiode nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10 uA unit of 8/2, the unit of every OTA source on vbn, cascoded to their Vds

* slicer source gate
xpssrc vbs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=1 nf=12 ad=12.18 as=12.18 pd=84.58 ps=84.58
* 5 uA, a copy of the diode
xnsdiode vbs vbs vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* half unit at 5 uA, so the same 2.5 uA/um as the 10 uA unit W/L = 4/1

* NMOS cascode gate
xpcsrc vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=1 nf=6 ad=6.09 as=6.09 pd=42.58 ps=42.58
* 2.5 uA, six diode fingers
xncdiode vbcn vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58
* long, so that at 0.55 V out vbcn leaves the sinks 0.21 to 0.3 V and their cascodes 0.25 to 0.33 V

* PMOS cascode gate
xncsink vbcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 uA, a quarter unit of 8/2
xpcdiode vbcp vbcp vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38
* sized so the folding sources get 0.2 V and the PMOS cascodes 0.17 V at 1.25 V out at ss_hot
.ends reeve_bias
