// Logic view of the loaded delay cell in design/reeve_delay.spice. Synthesis
// reads it as a black box, and the logic benches see no delay, as with the
// kit's cells under FUNCTIONAL.
module reeve_delay #(
  parameter int SIDE = 12
) (
  input  logic A,
  output logic X
);

  assign X = A;

endmodule
