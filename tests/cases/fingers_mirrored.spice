* two fingers of one device, the second drawn with drain and source swapped
.subckt pair out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.58 ps=4.58 w=2 l=0.5
X1 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.1 ps=1.2 w=2 l=0.5
X2 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
X3 out mid vss sky130_fd_pr__res_high_po_1p41 l=5.3
Cw0 out tail 1.5e-15
Cw1 in vss 2.25e-16
.ends pair
