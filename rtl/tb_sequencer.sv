// Self-checking bench of the sequencer against a reference model of the
// phase schedule, run in Verilator. It prints the number of failed checks.
`timescale 1ns / 1ps

module tb_sequencer;

  localparam real HALF = 90.9;
  localparam int CLEAR_CYCLES = 6 * 11;
  localparam int SYNC_CYCLES = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q = 1'b0;

  logic fb1e, fb1e_b, fb2e, fb2e_b, fb3e, fb3e_b, fb4e, fb4e_b, fb5e, fb5e_b, fb6e, fb6e_b;
  logic fb1, fb1_b, fb2, fb2_b, fb3, fb3_b, fb4, fb4_b, fb5, fb5_b, fb6, fb6_b;
  logic smp6, smp6_b, smp7, smp7_b, smp8, smp8_b, smp9, smp9_b, smp10, smp10_b;
  logic vcm6e, vcm6e_b, vcm7e, vcm7e_b, vcm8e, vcm8e_b, vcm9e, vcm9e_b, vcm10e, vcm10e_b;
  logic dmp1, dmp1_b, dmp2, dmp2_b, dmp3, dmp3_b, dmp4, dmp4_b, dmp5, dmp5_b, dmp11, dmp11_b;
  logic dmp1e, dmp1e_b, dmp2e, dmp2e_b, dmp3e, dmp3e_b, dmp4e, dmp4e_b, dmp5e, dmp5e_b;
  logic dmp11e, dmp11e_b, sh6, sh6_b, clr, clr_b, cm1, cm1_b, cm2, cm2_b, strobe, data;

  reeve_sequencer dut (.*);

  always #(HALF) clk = ~clk;

  // Line names and values in port order, line then complement.
  localparam int LINES = 38;
  string names[LINES] = '{
    "fb1e", "fb2e", "fb3e", "fb4e", "fb5e", "fb6e", "fb1", "fb2", "fb3", "fb4", "fb5", "fb6",
    "smp6", "smp7", "smp8", "smp9", "smp10", "vcm6e", "vcm7e", "vcm8e", "vcm9e", "vcm10e",
    "dmp1", "dmp2", "dmp3", "dmp4", "dmp5", "dmp11",
    "dmp1e", "dmp2e", "dmp3e", "dmp4e", "dmp5e", "dmp11e", "sh6", "clr", "cm1", "cm2"};

  function automatic logic [LINES-1:0] lines_now();
    return {cm2, cm1, clr, sh6, dmp11e, dmp5e, dmp4e, dmp3e, dmp2e, dmp1e,
            dmp11, dmp5, dmp4, dmp3, dmp2, dmp1, vcm10e, vcm9e, vcm8e, vcm7e, vcm6e,
            smp10, smp9, smp8, smp7, smp6, fb6, fb5, fb4, fb3, fb2, fb1,
            fb6e, fb5e, fb4e, fb3e, fb2e, fb1e};
  endfunction

  function automatic logic [LINES-1:0] complements_now();
    return ~{cm2_b, cm1_b, clr_b, sh6_b, dmp11e_b, dmp5e_b, dmp4e_b, dmp3e_b, dmp2e_b, dmp1e_b,
             dmp11_b, dmp5_b, dmp4_b, dmp3_b, dmp2_b, dmp1_b, vcm10e_b, vcm9e_b, vcm8e_b, vcm7e_b,
             vcm6e_b, smp10_b, smp9_b, smp8_b, smp7_b, smp6_b, fb6_b, fb5_b, fb4_b, fb3_b, fb2_b,
             fb1_b, fb6e_b, fb5e_b, fb4e_b, fb3e_b, fb2e_b, fb1e_b};
  endfunction

  // Expected lines for a phase (1 to 11, 0 for none) with clear and clk. The
  // CMFB clock cm2 is on only from the rising clk until the windows reopen,
  // a pulse of delays that the functional models shorten to nothing, so both
  // halves expect cm1 on and cm2 off.
  function automatic logic [LINES-1:0] expected(int phase, bit clearing, bit clock);
    logic [LINES-1:0] want = '0;
    for (int i = 1; i <= 5; i++) begin
      want[i-1]  = phase == i || phase == i + 5;
      want[i+5]  = phase == i || phase == i + 5;
      want[21+i] = phase == i || clearing;
      want[27+i] = phase == i;
    end
    want[5]  = phase == 11;
    want[11] = phase == 11;
    want[27] = phase == 11 || clearing;
    want[33] = phase == 11;
    want[0]  = want[0] || clearing;
    want[6]  = want[6] || clearing;
    for (int j = 6; j <= 10; j++) begin
      want[6+j]  = phase == j;
      want[11+j] = phase == j || clearing;
    end
    want[34] = (phase >= 1 && phase <= 5) || clearing;
    want[35] = clearing;
    want[36] = 1'b1;
    want[37] = 1'b0;
    return want;
  endfunction

  // Phase of a counter state: bit 3 is the half of the sample, bits 2:0 the
  // step, and 5 is p11. Any other state is illegal (0).
  function automatic int phase_of(logic [3:0] state);
    if (state[2:0] <= 3'd4) return 1 + int'(state[2:0]) + (state[3] ? 5 : 0);
    if (state == 4'd5) return 11;
    return 0;
  endfunction

  // reference model of the schedule
  int failures = 0;
  int edges_since_release = -1;
  int phase = 0;
  bit clearing = 1'b1;
  bit strobe_due = 1'b0;
  bit data_due = 1'b0;
  bit forced_illegal = 1'b0;

  task automatic fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at time %0t: %s", $time, what);
  endtask

  always @(posedge clk) begin
    strobe_due <= !clearing && phase == 11 && !forced_illegal;
    if (strobe_due) data_due <= q;
    if (edges_since_release >= 0) edges_since_release <= edges_since_release + 1;
    if (edges_since_release + 1 < SYNC_CYCLES) begin
      phase <= 0;
      clearing <= 1'b1;
    end else if (edges_since_release + 1 < SYNC_CYCLES + CLEAR_CYCLES) begin
      phase <= 0;
      clearing <= 1'b1;
    end else if (edges_since_release + 1 == SYNC_CYCLES + CLEAR_CYCLES) begin
      phase <= 1;
      clearing <= 1'b0;
    end else begin
      phase <= (phase >= 11 || forced_illegal) ? 1 : phase + 1;
      clearing <= 1'b0;
    end
    forced_illegal <= 1'b0;
  end

  // CMFB clocks never overlap once settled. The functional models switch
  // both within one time step, so the check waits 10 ps.
  always @(cm1 or cm2)
    #0.01 if (cm1 === 1'b1 && cm2 === 1'b1) fail("cm1 and cm2 are on together");

  // compare in each half of the clock
  task automatic check(bit clock);
    logic [LINES-1:0] want, seen;
    want = expected(phase, clearing, clock);
    seen = lines_now();
    for (int k = 0; k < LINES; k++)
      if (seen[k] !== want[k])
        fail($sformatf("%s is %b, phase %0d clear %0b wants %b", names[k], seen[k], phase,
                       clearing, want[k]));
    if (complements_now() !== seen) fail("a complement does not match its line");
    if (strobe !== strobe_due) fail($sformatf("strobe is %b, wants %b", strobe, strobe_due));
    if (data !== data_due) fail($sformatf("data is %b, wants %b", data, data_due));
  endtask

  initial begin
    repeat (3) @(negedge clk);
    #(HALF / 2) check(1'b0);

    // release between edges
    #20 rst_n = 1'b1;
    edges_since_release = 0;

    // clear, then a few samples with a random decision each cycle
    for (int cycle = 0; cycle < SYNC_CYCLES + CLEAR_CYCLES + 5 * 11; cycle++) begin
      @(posedge clk);
      #(HALF / 2) check(1'b1);
      q = 1'($urandom_range(1));
      @(negedge clk);
      #(HALF / 2) check(1'b0);
    end

    // recovery from every counter state
    for (int state = 0; state < 16; state++) begin
      @(negedge clk);
      force dut.state.count = 4'(state);
      #1 release dut.state.count;
      phase = phase_of(4'(state));
      forced_illegal = phase == 0;
      repeat (14) begin
        @(posedge clk);
        #(HALF / 2) check(1'b1);
      end
    end

    // reset again in the middle of a sample
    @(negedge clk);
    #(HALF / 3) rst_n = 1'b0;
    edges_since_release = -1;
    phase = 0;
    clearing = 1'b1;
    #1;
    strobe_due = 1'b0;
    data_due = 1'b0;
    check(1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
