* reeve_sequencer non-overlap gaps, transistor netlist

.include build/rtl/reeve_sequencer.spice

* supply
vsup vdd 0 {vdd}

* clk at 5.5 MHz from a 1 ns-edge pulse through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 89.909n 181.818n)
xclk_buf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* rst_n released just before the first clock edge
vrst rst_src 0 pwl(0 0 5n 0 6n {vdd})
xrst_buf rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* slicer decision held low
xq_buf 0 0 0 vdd vdd q sky130_fd_sc_hd__buf_1

xdut clk rst_n q fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b fb1 fb1_b
+ fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b
+ smp10 smp10_b vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b dmp1 dmp1_b
+ dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b dmp1e dmp1e_b dmp2e dmp2e_b dmp3e
+ dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b strobe
+ data vdd 0
+ reeve_sequencer

* Switch gate loads, an estimate. Each line carries its count of reeve_tgate units in
* the filter netlist, at 9 fF of NMOS gate on the line and 55 fF of PMOS gate on the
* complement per unit, with 2 fF of wire per unit and 20 fF of route. The CMFB
* clocks are taken as four units.
cl_fb1e fb1e 0 42f
cl_fb1e_b fb1e_b 0 134f
cl_fb2e fb2e 0 42f
cl_fb2e_b fb2e_b 0 134f
cl_fb3e fb3e 0 42f
cl_fb3e_b fb3e_b 0 134f
cl_fb4e fb4e 0 42f
cl_fb4e_b fb4e_b 0 134f
cl_fb5e fb5e 0 42f
cl_fb5e_b fb5e_b 0 134f
cl_fb6e fb6e 0 64f
cl_fb6e_b fb6e_b 0 248f
cl_fb1 fb1 0 42f
cl_fb1_b fb1_b 0 134f
cl_fb2 fb2 0 86f
cl_fb2_b fb2_b 0 362f
cl_fb3 fb3 0 86f
cl_fb3_b fb3_b 0 362f
cl_fb4 fb4 0 86f
cl_fb4_b fb4_b 0 362f
cl_fb5 fb5 0 64f
cl_fb5_b fb5_b 0 248f
cl_fb6 fb6 0 64f
cl_fb6_b fb6_b 0 248f
cl_smp6 smp6 0 262f
cl_smp6_b smp6_b 0 1274f
cl_smp7 smp7 0 130f
cl_smp7_b smp7_b 0 590f
cl_smp8 smp8 0 130f
cl_smp8_b smp8_b 0 590f
cl_smp9 smp9 0 152f
cl_smp9_b smp9_b 0 704f
cl_smp10 smp10 0 174f
cl_smp10_b smp10_b 0 818f
cl_vcm6e vcm6e 0 196f
cl_vcm6e_b vcm6e_b 0 932f
cl_vcm7e vcm7e 0 218f
cl_vcm7e_b vcm7e_b 0 1046f
cl_vcm8e vcm8e 0 262f
cl_vcm8e_b vcm8e_b 0 1274f
cl_vcm9e vcm9e 0 218f
cl_vcm9e_b vcm9e_b 0 1046f
cl_vcm10e vcm10e 0 262f
cl_vcm10e_b vcm10e_b 0 1274f
cl_dmp1 dmp1 0 141f
cl_dmp1_b dmp1_b 0 647f
cl_dmp2 dmp2 0 141f
cl_dmp2_b dmp2_b 0 647f
cl_dmp3 dmp3 0 141f
cl_dmp3_b dmp3_b 0 647f
cl_dmp4 dmp4 0 141f
cl_dmp4_b dmp4_b 0 647f
cl_dmp5 dmp5 0 163f
cl_dmp5_b dmp5_b 0 761f
cl_dmp11 dmp11 0 75f
cl_dmp11_b dmp11_b 0 305f
cl_dmp1e dmp1e 0 218f
cl_dmp1e_b dmp1e_b 0 1046f
cl_dmp2e dmp2e 0 284f
cl_dmp2e_b dmp2e_b 0 1388f
cl_dmp3e dmp3e 0 284f
cl_dmp3e_b dmp3e_b 0 1388f
cl_dmp4e dmp4e 0 284f
cl_dmp4e_b dmp4e_b 0 1388f
cl_dmp5e dmp5e 0 328f
cl_dmp5e_b dmp5e_b 0 1616f
cl_dmp11e dmp11e 0 130f
cl_dmp11e_b dmp11e_b 0 590f
cl_sh6 sh6 0 64f
cl_sh6_b sh6_b 0 248f
cl_clr clr 0 306f
cl_clr_b clr_b 0 1502f
cl_cm1 cm1 0 64f
cl_cm1_b cm1_b 0 248f
cl_cm2 cm2 0 64f
cl_cm2_b cm2_b 0 248f
cl_strobe strobe 0 50f
cl_data data 0 20f

* KLU solver
.option klu

* Truncation-error tolerance of 1 instead of 7. With the default, the step control takes
* steps of 0.1 to 0.35 ns across clk edges, and the flops' latches can resolve to the
* wrong state in one step (a lost clear count, a strobe flop set at the falling clk).
.option trtol=1

.control
* The clear lets go at the 69th clock edge (two edges of release synchronizer, one that
* starts the first sample, then six samples of eleven clocks). The twelve boundaries judged
* are those of the next sample, from its first p1 to the one after, so the run keeps
* only the 80th to 91st edges and the 40 ns after the last.
save clk strobe fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b dmp1e dmp1e_b dmp2e dmp2e_b dmp3e dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b fb1 fb1_b fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b smp10 smp10_b dmp1 dmp1_b dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b
tran 0.2n 16.42u 14.35u 2n
wrdata seq_gap.txt clk strobe fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b dmp1e dmp1e_b dmp2e dmp2e_b dmp3e dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b fb1 fb1_b fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b smp10 smp10_b dmp1 dmp1_b dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b
.endc
.end
