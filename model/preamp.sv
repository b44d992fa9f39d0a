// Preamplifier with its mute switch: gain, two poles, offset and limit
`timescale 1fs / 1fs
module preamp #(
  parameter real GAIN = 2.0,
  parameter real POLE1_HZ = 60e9,
  parameter real POLE2_HZ = 0.0,
  // offset is the input that nulls the output
  parameter real OFFSET_V = 0.0,
  parameter real SWING_V = 0.5,
  parameter real MUTE_LEAK = 0.25,
  parameter real INPUT_MAX_V = 0.08
) (
  input logic clock,
  input logic mute,
  input real in_v,
  output real out_v
);
  import tyrvik_model_pkg::*;

  real seen, first;

  initial begin
    first = 0.0;
    out_v = 0.0;
  end

  always @(posedge clock) begin
    assert (in_v >= -INPUT_MAX_V && in_v <= INPUT_MAX_V)
      else $error("preamp: input %g V beyond the fitted +/- %g V", in_v, INPUT_MAX_V);
    assert (!$isunknown(mute)) else $error("preamp: mute unknown");

    // a muted switch still passes a share of the live input
    seen = mute ? MUTE_LEAK * in_v : in_v;
    first = pole_step(first, limit(seen - OFFSET_V, GAIN, SWING_V), POLE1_HZ);
    out_v <= pole_step(out_v, first, POLE2_HZ);
  end

endmodule
