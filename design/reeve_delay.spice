* reeve_delay: loaded delay cell of the sequencer windows, with kit pin names
.subckt reeve_delay A VGND VNB VPB VPWR X side=12
xcell A VGND VNB VPB VPWR slow sky130_fd_sc_hd__clkdlybuf4s50_1
* weak output stage, so the load sets the delay and it follows the process as a chain would
xc slow VGND sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* side 12 (about 300 fF): the rising delay of seven delay cells at tt and ff_cold, up to 22% more at ss
xout slow VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_1
* restores a kit edge for the gates and the settle flop
.ends reeve_delay
