// reeve_phase_state as one input and one output vector, for d_cosim in ngspice.
// The output vector holds 32 bits: with 33 bits, ngspice-45's Icarus bridge (ivlng) never left the
// first time point once an inner bit was high (doc/notes/whole_circuit_cosim_start.md). p11 is
// therefore not sent: it equals dmpe_d[6] by the decode, and the fixture wires it from there.
`timescale 1ns / 1ps

module reeve_phase_cosim (
  input  logic [1:0] inputs,
  output logic [31:0] outputs
);

  logic reset_n, sh6_d, clear, hold, p11;  // p11 is dmpe_d[6]
  logic [6:1] fb_d, dmp_d, dmpe_d;
  logic [10:6] smp_d, vcm_d;

  reeve_phase_state state (
    .clock_state(inputs[1]), .rst_n(inputs[0]),
    .reset_n, .fb_d, .dmp_d, .dmpe_d, .smp_d, .vcm_d, .sh6_d, .clear, .hold, .p11
  );

  // Bridge order, most significant bit first
  assign outputs = {reset_n, fb_d, dmp_d, dmpe_d, smp_d, vcm_d, sh6_d, clear, hold};

endmodule
