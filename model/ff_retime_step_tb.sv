// One data step into the model's flip-flop: the decision time of the first bit after it
`timescale 1fs / 1fs
module ff_retime_step_tb;

  // written beside the run by the bench: LEVEL_V and the flip-flop's parameters
  `include "step_params.svh"

  localparam int STEPS = tyrvik_model_pkg::STEPS_PER_UI;
  localparam int STEP_BIT = 4;

  logic clock;
  logic start;
  logic q, strobe;
  real in_v, decision_s;
  int late;
  int step;
  int q_before;

  ff_retime #(
    .APERTURE_S(APERTURE_S), .WINDOW_S(WINDOW_S), .CLK_Q_S(CLK_Q_S), .TAU_S(TAU_S),
    .KNEE_V(KNEE_V), .DEAD_BAND_V(DEAD_BAND_V)
  ) flip_flop (.clock, .start, .in_v, .q, .strobe, .decision_s, .late);

  always #1953 clock = ~clock;

  initial begin
    clock = 1'b0;
    start = 1'b1;
    step = 0;
    q_before = -1;
    in_v = -LEVEL_V;
  end

  // The flip-flop judges each bit one bit late, so bit b's result shows after step 16 (b + 2).
  always @(negedge clock) begin
    in_v = step >= STEP_BIT * STEPS ? LEVEL_V : -LEVEL_V;
    if (strobe && step / STEPS - 2 == STEP_BIT - 1)
      q_before = int'(q);
    if (strobe && step / STEPS - 2 == STEP_BIT) begin
      if (q_before < 0)
        $fatal(1, "ff_retime_step_tb: no decision before the step");
      $display("q_before = %0d", q_before);
      $display("q_after = %0d", q);
      $display("decide_ps = %.6f", decision_s * 1e12);
      $display("late = %0d", late);
      $finish;
    end
    if (step > (STEP_BIT + 4) * STEPS)
      $fatal(1, "ff_retime_step_tb: no decision after the step");
  end

  always @(posedge clock)
    step <= step + 1;

endmodule
