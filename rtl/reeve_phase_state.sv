// State and decode of the eleven-phase sequencer. A mod-11 counter steps
// through p1 to p11 on clock_state, a two-flop synchronizer releases it from
// rst_n, and a sample counter holds the clear for CLEAR_SAMPLES whole samples
// after release. Every output is a plain decode of this state, to be gated by
// the enable windows downstream, so it may glitch right after each edge.
module reeve_phase_state #(
  // Twice the start-up of the CMFB and bias, in whole samples. At ss_hot, the slowest corner,
  // the output common mode came within 5 mV of its final value 5.29 us after the supply (startup
  // runs at every corner with a five-sample clear), so the clear after release must last at
  // least 10.6 us: six samples, 12 us, for reset released as early as the supply is up.
  parameter int CLEAR_SAMPLES = 6
) (
  input  logic clock_state,
  input  logic rst_n,
  output logic reset_n,
  output logic [6:1] fb_d,
  output logic [6:1] dmp_d,
  output logic [6:1] dmpe_d,
  output logic [10:6] smp_d,
  output logic [10:6] vcm_d,
  output logic sh6_d,
  output logic clear,
  output logic hold,
  output logic p11
);

  // reset release synchronizer
  logic [1:0] release_sync;
  always_ff @(posedge clock_state or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // Phase counter. Bit 3 is the half of the sample and bits 2:0 the step
  // within it, so p1 to p5 are 0 to 4, p6 to p10 are 8 to 12 and p11 is 5.
  // A phase and the one five later then differ in bit 3 only. Every state
  // above step 4 starts a new sample at the next edge, so the counter leaves
  // any illegal state within one clock.
  localparam logic [3:0] LAST = 4'b0101;
  logic [3:0] count;
  logic half, sample_start;
  logic [2:0] step;
  assign {half, step} = count;
  assign sample_start = step > 3'd4;

  // The counter leaves reset at p11, so the first edge after release starts
  // a whole sample, and the clear ends at sample start CLEAR_SAMPLES + 1.
  localparam int CLEAR_WIDTH = $clog2(CLEAR_SAMPLES + 2);
  logic [CLEAR_WIDTH-1:0] cleared;
  assign clear = cleared <= CLEAR_WIDTH'(CLEAR_SAMPLES);

  always_ff @(posedge clock_state or negedge reset_n)
    if (!reset_n) begin
      count <= LAST;
      cleared <= '0;
    end else begin
      if (sample_start)      count <= 4'd0;
      else if (step == 3'd4) count <= half ? LAST : 4'b1000;
      else                   count <= {half, step + 3'd1};
      if (clear && sample_start) cleared <= cleared + 1'b1;
    end

  // The windows stay open while the clear lines are steady, and close again
  // for the last clock of the clear, so that the clear ends inside a gap.
  assign hold = clear && !(cleared == CLEAR_WIDTH'(CLEAR_SAMPLES) && sample_start);

  // line decode
  logic [4:0] at_step;
  always_comb begin
    at_step = '0;
    if (!clear)
      case (step)
        3'd0: at_step[0] = 1'b1;
        3'd1: at_step[1] = 1'b1;
        3'd2: at_step[2] = 1'b1;
        3'd3: at_step[3] = 1'b1;
        3'd4: at_step[4] = 1'b1;
        default: at_step = '0;
      endcase
    p11 = count == LAST && !clear;
    for (int i = 1; i <= 5; i++) begin
      fb_d[i]   = at_step[i - 1] || (i == 1 && clear);
      dmpe_d[i] = at_step[i - 1] && !half;
      dmp_d[i]  = dmpe_d[i] || clear;
    end
    fb_d[6]   = p11;
    dmpe_d[6] = p11;
    dmp_d[6]  = p11 || clear;
    for (int j = 6; j <= 10; j++) begin
      smp_d[j] = at_step[j - 6] && half;
      vcm_d[j] = smp_d[j] || clear;
    end
    sh6_d = (!half && !sample_start) || clear;
  end

endmodule
