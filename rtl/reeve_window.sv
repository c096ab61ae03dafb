// Clock tree and enable windows of the sequencer. The buffered clk runs down
// a chain of kit delay cells. The state registers take a tap of that chain,
// and both enable windows are low from their own rising tap (the buffered
// clk for the early window, a later tap for the late one) until the last tap
// rises, by which time the registers and the decode have settled.
module reeve_window (
  input  logic clk,
  input  logic hold,
  output logic clock_state,
  output logic enable_early,
  output logic enable_late,
  output logic cm1, cm1_b, cm2, cm2_b
);

  localparam int TAPS = 15;
  localparam int LEAD_TAP = 6;
  localparam int STATE_TAP = 7;

  // clock input and delay chain
  logic [TAPS:0] tap;
  (* keep *) sky130_fd_sc_hd__clkbuf_2 clock_input (.A(clk), .X(tap[0]));
  for (genvar k = 0; k < TAPS; k++) begin : g_delay
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 delay (.A(tap[k]), .X(tap[k+1]));
  end

  (* keep *) sky130_fd_sc_hd__clkbuf_2 state_clock (.A(tap[STATE_TAP]), .X(clock_state));

  // enable windows
  // Both windows stay open while hold is high, so the clear lines do not dip.
  logic window_end_b, hold_b, early_open, late_open;
  (* keep *) sky130_fd_sc_hd__inv_1 window_end (.A(tap[TAPS]), .Y(window_end_b));
  (* keep *) sky130_fd_sc_hd__inv_1 hold_invert (.A(hold), .Y(hold_b));
  (* keep *) sky130_fd_sc_hd__nand3_1 early_gate (.A(tap[0]), .B(window_end_b), .C(hold_b), .Y(early_open));
  (* keep *) sky130_fd_sc_hd__nand3_1 late_gate (.A(tap[LEAD_TAP]), .B(window_end_b), .C(hold_b), .Y(late_open));
  (* keep *) sky130_fd_sc_hd__buf_4 early_drive (.A(early_open), .X(enable_early));
  (* keep *) sky130_fd_sc_hd__buf_4 late_drive (.A(late_open), .X(enable_late));

  // CMFB clocks
  // cm1 rises with the window end and falls with clk. cm2 rises when the
  // window end falls after clk, and falls with the next rising clk.
  logic clock_b;
  (* keep *) sky130_fd_sc_hd__inv_1 clock_invert (.A(tap[0]), .Y(clock_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) cm1_line (.decode(tap[TAPS]), .enable(tap[0]), .line(cm1), .line_b(cm1_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) cm2_line (.decode(window_end_b), .enable(clock_b), .line(cm2), .line_b(cm2_b));

endmodule
