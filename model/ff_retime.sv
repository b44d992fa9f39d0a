// Retiming flip-flop: windowed sampler with regeneration, so a small input resolves late
`timescale 1fs / 1fs
module ff_retime #(
  // clock crossing inside each bit of the step grid, and the sampling instant after it
  parameter real CLOCK_PHASE_S = 31.25e-12,
  parameter real APERTURE_S = 0.0,
  parameter real WINDOW_S = 4e-12,
  parameter real CLK_Q_S = 7e-12,
  parameter real TAU_S = 1e-12,
  // inputs above the knee decide in CLK_Q_S
  parameter real KNEE_V = 0.5,
  // inputs within the dead band never resolve, so the latch keeps its old bit
  parameter real DEAD_BAND_V = 0.0,
  // the master must be decided before the slave takes it half a clock later
  parameter real DEADLINE_S = 31.25e-12,
  parameter real INPUT_MAX_V = 1.2
) (
  input logic clock,
  input logic start,
  input real in_v,
  output logic q,
  output logic strobe,
  output real decision_s,
  output int late
);
  import tyrvik_model_pkg::*;

  localparam int HISTORY = 4 * STEPS_PER_UI;
  localparam real INSTANT_S = CLOCK_PHASE_S + APERTURE_S;

  real history [HISTORY];
  int step;
  int bit_index;

  initial begin
    assert (INSTANT_S >= 0.0 && INSTANT_S < UI_S)
      else $fatal(1, "ff_retime: sampling instant %g s is not inside the bit", INSTANT_S);
    assert (WINDOW_S >= 0.0 && WINDOW_S <= UI_S / 2)
      else $fatal(1, "ff_retime: window %g s wider than half a bit", WINDOW_S);
    for (int index = 0; index < HISTORY; index++)
      history[index] = 0.0;
    step = 0;
    bit_index = 0;
    q = 1'b0;
    strobe = 1'b0;
    decision_s = 0.0;
    late = 0;
  end

  function automatic real at(input real time_s);
    real position, fraction;
    int below;
    position = time_s / STEP_S;
    below = int'($floor(position));
    fraction = position - below;
    return (1.0 - fraction) * history[below % HISTORY] + fraction * history[(below + 1) % HISTORY];
  endfunction

  // Each bit is judged one bit late, once the window around its instant is stored.
  always @(posedge clock) begin
    real centre, sum, held, size, resolve;
    assert (in_v >= -INPUT_MAX_V && in_v <= INPUT_MAX_V)
      else $error("ff_retime: input %g V beyond +/- %g V", in_v, INPUT_MAX_V);
    history[step % HISTORY] = in_v;
    strobe <= 1'b0;
    if (start && step % STEPS_PER_UI == STEPS_PER_UI - 1 && step >= 2 * STEPS_PER_UI) begin
      centre = (step / STEPS_PER_UI - 1) * UI_S + INSTANT_S;
      sum = 0.0;
      for (int point = 0; point < 9; point++)
        sum += at(centre + WINDOW_S * (point - 4) / 8.0);
      held = sum / 9.0;

      // decision time t = t_cq + tau ln((knee - band) / (v - band))
      size = held < 0.0 ? -held : held;
      resolve = CLK_Q_S;
      if (size <= DEAD_BAND_V)
        resolve = DEADLINE_S * 1e3;
      else if (size < KNEE_V)
        resolve += TAU_S * $ln((KNEE_V - DEAD_BAND_V) / (size - DEAD_BAND_V));
      if (resolve > DEADLINE_S)
        late <= late + 1;
      decision_s <= resolve;
      if (size > DEAD_BAND_V)
        q <= held > 0.0;
      strobe <= 1'b1;
      bit_index <= bit_index + 1;
    end
    step = step + 1;
  end

endmodule
