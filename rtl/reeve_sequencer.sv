// Eleven-phase sequencer of the REEVE filter: the phase state and decode of
// reeve_phase_state under the windows and line drivers of
// reeve_sequencer_drive. The state is clocked from a tap of the window chain.
module reeve_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  output logic fb1e, fb1e_b, fb2e, fb2e_b, fb3e, fb3e_b,
  output logic fb4e, fb4e_b, fb5e, fb5e_b, fb6e, fb6e_b,
  output logic fb1, fb1_b, fb2, fb2_b, fb3, fb3_b,
  output logic fb4, fb4_b, fb5, fb5_b, fb6, fb6_b,
  output logic smp6, smp6_b, smp7, smp7_b, smp8, smp8_b,
  output logic smp9, smp9_b, smp10, smp10_b,
  output logic vcm6e, vcm6e_b, vcm7e, vcm7e_b, vcm8e, vcm8e_b,
  output logic vcm9e, vcm9e_b, vcm10e, vcm10e_b,
  output logic dmp1, dmp1_b, dmp2, dmp2_b, dmp3, dmp3_b,
  output logic dmp4, dmp4_b, dmp5, dmp5_b, dmp11, dmp11_b,
  output logic dmp1e, dmp1e_b, dmp2e, dmp2e_b, dmp3e, dmp3e_b,
  output logic dmp4e, dmp4e_b, dmp5e, dmp5e_b, dmp11e, dmp11e_b,
  output logic sh6, sh6_b, clr, clr_b,
  output logic cm1, cm1_b, cm2, cm2_b,
  output logic strobe, data
);

  logic clock_state, reset_n, sh6_d, clear, hold, p11;
  logic [6:1] fb_d, dmp_d, dmpe_d;
  logic [10:6] smp_d, vcm_d;

  reeve_phase_state state (.*);
  reeve_sequencer_drive drive (.*);

endmodule
