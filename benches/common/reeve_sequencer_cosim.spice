* reeve_sequencer for the whole-circuit benches: the timing half as kit transistors, the phase
* state and decode event-driven in Icarus through d_cosim, clocked from the transistor state clock
.subckt reeve_sequencer clk rst_n q fb1e fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e
+ fb6e_b fb1 fb1_b fb2 fb2_b fb3 fb3_b fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8
+ smp8_b smp9 smp9_b smp10 smp10_b vcm6e vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e
+ vcm10e_b dmp1 dmp1_b dmp2 dmp2_b dmp3 dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b dmp1e dmp1e_b
+ dmp2e dmp2e_b dmp3e dmp3e_b dmp4e dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b sh6 sh6_b clr clr_b cm1
+ cm1_b cm2 cm2_b strobe data vpwr vgnd

* timing half, kit cells
* The supply ports are not named vdd: with that name, ngspice expanded this instance's supply into a
* local node {vdd} and left the timing half unpowered.
xdrive clk q reset_n fb_d_6 fb_d_5 fb_d_4 fb_d_3 fb_d_2 fb_d_1 dmp_d_6 dmp_d_5 dmp_d_4 dmp_d_3
+ dmp_d_2 dmp_d_1 dmpe_d_6 dmpe_d_5 dmpe_d_4 dmpe_d_3 dmpe_d_2 dmpe_d_1 smp_d_10 smp_d_9 smp_d_8
+ smp_d_7 smp_d_6 vcm_d_10 vcm_d_9 vcm_d_8 vcm_d_7 vcm_d_6 sh6_d clear hold dmpe_d_6 clock_state fb1e
+ fb1e_b fb2e fb2e_b fb3e fb3e_b fb4e fb4e_b fb5e fb5e_b fb6e fb6e_b fb1 fb1_b fb2 fb2_b fb3 fb3_b
+ fb4 fb4_b fb5 fb5_b fb6 fb6_b smp6 smp6_b smp7 smp7_b smp8 smp8_b smp9 smp9_b smp10 smp10_b vcm6e
+ vcm6e_b vcm7e vcm7e_b vcm8e vcm8e_b vcm9e vcm9e_b vcm10e vcm10e_b dmp1 dmp1_b dmp2 dmp2_b dmp3
+ dmp3_b dmp4 dmp4_b dmp5 dmp5_b dmp11 dmp11_b dmp1e dmp1e_b dmp2e dmp2e_b dmp3e dmp3e_b dmp4e
+ dmp4e_b dmp5e dmp5e_b dmp11e dmp11e_b sh6 sh6_b clr clr_b cm1 cm1_b cm2 cm2_b strobe data vpwr vgnd
+ reeve_sequencer_drive

* phase state and decode; the strobe flop's p11 input is dmpe_d[6], which equals it by the decode
astate_in [clock_state rst_n] [clock_state_d rst_n_d] state_in
astate [clock_state_d rst_n_d] [reset_n_d fb_d_6_d fb_d_5_d fb_d_4_d fb_d_3_d fb_d_2_d fb_d_1_d dmp_d_6_d dmp_d_5_d dmp_d_4_d dmp_d_3_d dmp_d_2_d dmp_d_1_d dmpe_d_6_d dmpe_d_5_d dmpe_d_4_d dmpe_d_3_d dmpe_d_2_d dmpe_d_1_d smp_d_10_d smp_d_9_d smp_d_8_d smp_d_7_d smp_d_6_d vcm_d_10_d vcm_d_9_d vcm_d_8_d vcm_d_7_d vcm_d_6_d sh6_d_d clear_d hold_d] state_model
astate_out [reset_n_d fb_d_6_d fb_d_5_d fb_d_4_d fb_d_3_d fb_d_2_d fb_d_1_d dmp_d_6_d dmp_d_5_d dmp_d_4_d dmp_d_3_d dmp_d_2_d dmp_d_1_d dmpe_d_6_d dmpe_d_5_d dmpe_d_4_d dmpe_d_3_d dmpe_d_2_d dmpe_d_1_d smp_d_10_d smp_d_9_d smp_d_8_d smp_d_7_d smp_d_6_d vcm_d_10_d vcm_d_9_d vcm_d_8_d vcm_d_7_d vcm_d_6_d sh6_d_d clear_d hold_d]
+ [reset_n fb_d_6 fb_d_5 fb_d_4 fb_d_3 fb_d_2 fb_d_1 dmp_d_6 dmp_d_5 dmp_d_4 dmp_d_3 dmp_d_2 dmp_d_1 dmpe_d_6 dmpe_d_5 dmpe_d_4 dmpe_d_3 dmpe_d_2 dmpe_d_1 smp_d_10 smp_d_9 smp_d_8 smp_d_7 smp_d_6 vcm_d_10 vcm_d_9 vcm_d_8 vcm_d_7 vcm_d_6 sh6_d clear hold] state_out
* One threshold at half the supply, as a flop's clock input has. With two thresholds the bridge
* sends x while an edge is between them, and Icarus takes 0 to x and x to 1 as two rising edges, so
* the phase state stepped twice at every edge on which a time point fell inside the band
* (doc/notes/whole_circuit_phase_count.md).
.model state_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model state_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/reeve_phase_cosim.vvp"]
* The decode reaches the line gates 10 ps after the state clock crosses, with 150 ps edges, earlier
* than the transistor flops and decode would, so the seq_gap bench judges that path, not this one.
.model state_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=150p t_fall=150p
.ends reeve_sequencer
