// Shared time base and helpers of the real-number lane model
`timescale 1fs / 1fs
package tyrvik_model_pkg;

  localparam real UI_S = 62.5e-12;
  localparam int STEPS_PER_UI = 16;
  localparam real STEP_S = UI_S / STEPS_PER_UI;
  localparam real PI = 3.14159265358979;

  // One step of a single real pole at pole_hz, exact for an input held over
  // the step. A pole at 0 Hz or below means no pole.
  function automatic real pole_step(input real state, input real target, input real pole_hz);
    real alpha;
    if (pole_hz <= 0.0)
      return target;
    alpha = 1.0 - $exp(-2.0 * PI * pole_hz * STEP_S);
    return state + alpha * (target - state);
  endfunction

  // Small-signal gain, saturating at +/- swing
  function automatic real limit(input real in_v, input real gain, input real swing_v);
    return swing_v * $tanh(gain * in_v / swing_v);
  endfunction

endpackage
