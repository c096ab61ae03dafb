// Timing half of the sequencer: the clock input, the enable windows, the
// gate and drivers of every switch line, the CMFB clocks and the strobe and
// data flops. It takes the phase decode from reeve_phase_state, and every
// line is its decode gated by one of the two windows, so the lines move only
// at the window edges.
module reeve_sequencer_drive (
  input  logic clk,
  input  logic q,
  input  logic reset_n,
  input  logic [6:1] fb_d,
  input  logic [6:1] dmp_d,
  input  logic [6:1] dmpe_d,
  input  logic [10:6] smp_d,
  input  logic [10:6] vcm_d,
  input  logic sh6_d,
  input  logic clear,
  input  logic hold,
  input  logic p11,
  output logic clock_state,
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

  // clocks and enable windows
  logic en_early, en_late;
  reeve_window window (
    .clk(clk), .hold(hold), .clock_state(clock_state), .enable_early(en_early), .enable_late(en_late),
    .cm1(cm1), .cm1_b(cm1_b), .cm2(cm2), .cm2_b(cm2_b)
  );

  // Strobe and decision. Both flops take clk before the window chain, so
  // strobe rises ahead of fb6e falling.
  logic strobe_r;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      strobe_r <= 1'b0;
      data <= 1'b0;
    end else begin
      strobe_r <= p11;
      if (strobe_r) data <= q;
    end

  (* keep *) sky130_fd_sc_hd__buf_2 strobe_drive (.A(strobe_r), .X(strobe));

  // Line gates, with the final inverters sized for the switch load of each
  // line and its complement (about 200 fF and 160 fF a unit of drive).
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb1e (.decode(fb_d[1]), .enable(en_early), .line(fb1e), .line_b(fb1e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb2e (.decode(fb_d[2]), .enable(en_early), .line(fb2e), .line_b(fb2e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb3e (.decode(fb_d[3]), .enable(en_early), .line(fb3e), .line_b(fb3e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb4e (.decode(fb_d[4]), .enable(en_early), .line(fb4e), .line_b(fb4e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb5e (.decode(fb_d[5]), .enable(en_early), .line(fb5e), .line_b(fb5e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_fb6e (.decode(fb_d[6]), .enable(en_early), .line(fb6e), .line_b(fb6e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(1)) line_fb1 (.decode(fb_d[1]), .enable(en_late), .line(fb1), .line_b(fb1_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_fb2 (.decode(fb_d[2]), .enable(en_late), .line(fb2), .line_b(fb2_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_fb3 (.decode(fb_d[3]), .enable(en_late), .line(fb3), .line_b(fb3_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_fb4 (.decode(fb_d[4]), .enable(en_late), .line(fb4), .line_b(fb4_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_fb5 (.decode(fb_d[5]), .enable(en_late), .line(fb5), .line_b(fb5_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_fb6 (.decode(fb_d[6]), .enable(en_late), .line(fb6), .line_b(fb6_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_smp6  (.decode(smp_d[6]),  .enable(en_late), .line(smp6),  .line_b(smp6_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_smp7  (.decode(smp_d[7]),  .enable(en_late), .line(smp7),  .line_b(smp7_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_smp8  (.decode(smp_d[8]),  .enable(en_late), .line(smp8),  .line_b(smp8_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_smp9  (.decode(smp_d[9]),  .enable(en_late), .line(smp9),  .line_b(smp9_b));
  reeve_line #(.LINE(1), .COMPLEMENT(6)) line_smp10 (.decode(smp_d[10]), .enable(en_late), .line(smp10), .line_b(smp10_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_vcm6e  (.decode(vcm_d[6]),  .enable(en_early), .line(vcm6e),  .line_b(vcm6e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(6)) line_vcm7e  (.decode(vcm_d[7]),  .enable(en_early), .line(vcm7e),  .line_b(vcm7e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_vcm8e  (.decode(vcm_d[8]),  .enable(en_early), .line(vcm8e),  .line_b(vcm8e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(6)) line_vcm9e  (.decode(vcm_d[9]),  .enable(en_early), .line(vcm9e),  .line_b(vcm9e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_vcm10e (.decode(vcm_d[10]), .enable(en_early), .line(vcm10e), .line_b(vcm10e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_dmp1  (.decode(dmp_d[1]), .enable(en_late), .line(dmp1),  .line_b(dmp1_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_dmp2  (.decode(dmp_d[2]), .enable(en_late), .line(dmp2),  .line_b(dmp2_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_dmp3  (.decode(dmp_d[3]), .enable(en_late), .line(dmp3),  .line_b(dmp3_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_dmp4  (.decode(dmp_d[4]), .enable(en_late), .line(dmp4),  .line_b(dmp4_b));
  reeve_line #(.LINE(1), .COMPLEMENT(6)) line_dmp5  (.decode(dmp_d[5]), .enable(en_late), .line(dmp5),  .line_b(dmp5_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_dmp11 (.decode(dmp_d[6]), .enable(en_late), .line(dmp11), .line_b(dmp11_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_dmp1e  (.decode(dmpe_d[1]), .enable(en_early), .line(dmp1e),  .line_b(dmp1e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_dmp2e  (.decode(dmpe_d[2]), .enable(en_early), .line(dmp2e),  .line_b(dmp2e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_dmp3e  (.decode(dmpe_d[3]), .enable(en_early), .line(dmp3e),  .line_b(dmp3e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_dmp4e  (.decode(dmpe_d[4]), .enable(en_early), .line(dmp4e),  .line_b(dmp4e_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_dmp5e  (.decode(dmpe_d[5]), .enable(en_early), .line(dmp5e),  .line_b(dmp5e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(4)) line_dmp11e (.decode(dmpe_d[6]), .enable(en_early), .line(dmp11e), .line_b(dmp11e_b));
  reeve_line #(.LINE(1), .COMPLEMENT(2)) line_sh6 (.decode(sh6_d), .enable(en_late), .line(sh6), .line_b(sh6_b));
  reeve_line #(.LINE(2), .COMPLEMENT(8)) line_clr (.decode(clear), .enable(en_late), .line(clr), .line_b(clr_b));

endmodule
