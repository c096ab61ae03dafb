// reeve_phase_state as one input and one output vector, for d_cosim in ngspice
`timescale 1ns / 1ps

module reeve_phase_cosim (
  input  logic [1:0] inputs,
  output logic [32:0] outputs
);

  logic reset_n, sh6_d, clear, hold, p11;
  logic [6:1] fb_d, dmp_d, dmpe_d;
  logic [10:6] smp_d, vcm_d;

  reeve_phase_state state (
    .clock_state(inputs[1]), .rst_n(inputs[0]),
    .reset_n, .fb_d, .dmp_d, .dmpe_d, .smp_d, .vcm_d, .sh6_d, .clear, .hold, .p11
  );

  // Bridge order, most significant bit first
  assign outputs = {reset_n, fb_d, dmp_d, dmpe_d, smp_d, vcm_d, sh6_d, clear, hold, p11};

endmodule
