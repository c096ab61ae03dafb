// Clock and enable windows of the sequencer. The rising clk closes the early
// window, and a loaded delay cell closes the late one. The state registers are
// clocked from the late window net once it has fallen, and a settle flop on
// that same clock reopens both windows through a second loaded delay that
// covers clock-to-output and decode at every corner. The CMFB clocks take the
// gap: cm2 is on from the rising clk until just after the windows reopen, and
// cm1 for the rest of the period, each turned on only once the other is off.
module reeve_window (
  input  logic clk,
  input  logic hold,
  output logic clock_state,
  output logic enable_early,
  output logic enable_late,
  output logic cm1, cm1_b, cm2, cm2_b
);

  // Each delay is one kit delay cell into a MIM load, and a kit buffer.
  // Chains of seven and eight delay cells did the same, but at trtol 1 each
  // cell's two edges cost about 30 time points a clock in every transistor run.
  logic lead_early, lead_late;
  (* keep *) sky130_fd_sc_hd__clkbuf_2 clock_input (.A(clk), .X(lead_early));
  (* keep *) reeve_delay #(.SIDE(12)) lead_delay (.A(lead_early), .X(lead_late));

  // settle flop, cleared while lead_late is low so that reopen_b rises only
  // after both windows have been opened by the falling clk
  logic one, settled_b, reopen_b;
  (* keep *) sky130_fd_sc_hd__conb_1 tie (.HI(one), .LO());
  (* keep *) sky130_fd_sc_hd__dfrbp_1 settle_flop (
    .CLK(clock_state), .D(one), .RESET_B(lead_late), .Q(), .Q_N(settled_b)
  );
  (* keep *) reeve_delay #(.SIDE(14)) settle_delay (.A(settled_b), .X(reopen_b));

  // enable windows
  // Both windows stay open while hold is high, so the clear lines do not dip.
  logic hold_b, early_open, late_open;
  (* keep *) sky130_fd_sc_hd__inv_1 hold_invert (.A(hold), .Y(hold_b));
  (* keep *) sky130_fd_sc_hd__nand3_1 early_gate (.A(lead_early), .B(reopen_b), .C(hold_b), .Y(early_open));
  (* keep *) sky130_fd_sc_hd__nand3_1 late_gate (.A(lead_late), .B(reopen_b), .C(hold_b), .Y(late_open));
  (* keep *) sky130_fd_sc_hd__buf_4 early_drive (.A(early_open), .X(enable_early));
  (* keep *) sky130_fd_sc_hd__buf_4 late_drive (.A(late_open), .X(enable_late));

  // State clock
  // It rises when enable_late has fallen. While hold keeps the windows open
  // it follows the late request instead, delayed by one cell so that it
  // never rises ahead of enable_late when hold is low.
  logic request_b, request_late_b, state_pulse;
  (* keep *) sky130_fd_sc_hd__nand2_1 request_gate (.A(lead_late), .B(reopen_b), .Y(request_b));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 request_delay (.A(request_b), .X(request_late_b));
  (* keep *) sky130_fd_sc_hd__nand2_1 state_gate (.A(enable_late), .B(request_late_b), .Y(state_pulse));
  (* keep *) sky130_fd_sc_hd__clkbuf_2 state_clock (.A(state_pulse), .X(clock_state));

  // CMFB clocks
  // cm2 turns on once cm1_b has risen and off one cell after the windows
  // reopen. cm1 turns on once cm2_b has risen, and off at the rising clk. Each
  // senses the other's heavier complement, which is the last to switch off.
  // The cm1 driver has its outputs swapped, so its gate is the NAND of clk
  // and its hold-off term.
  logic cm_end_b, cm2_on, cm1_hold_off;
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 cm_end_delay (.A(reopen_b), .X(cm_end_b));
  (* keep *) sky130_fd_sc_hd__inv_1 cm2_sense (.A(cm2_b), .Y(cm2_on));
  (* keep *) sky130_fd_sc_hd__or2_1 cm1_hold (.A(cm_end_b), .B(cm2_on), .X(cm1_hold_off));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) cm2_line (.decode(cm1_b), .enable(cm_end_b), .line(cm2), .line_b(cm2_b));
  reeve_line #(.LINE(2), .COMPLEMENT(1)) cm1_line (.decode(lead_early), .enable(cm1_hold_off), .line(cm1_b), .line_b(cm1));

endmodule
