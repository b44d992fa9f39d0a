// Limiting stage: gain, two poles, input offset and a tanh limit
`timescale 1fs / 1fs
module la_stage #(
  parameter real GAIN = 2.8,
  parameter real POLE1_HZ = 30e9,
  parameter real POLE2_HZ = 0.0,
  // offset is the input that nulls the output
  parameter real OFFSET_V = 0.0,
  parameter real SWING_V = 0.4,
  parameter real INPUT_MAX_V = 1.0
) (
  input logic clock,
  input real in_v,
  // offset DAC correction at this stage's input, zero on stages without one
  input real trim_v,
  output real out_v
);
  import tyrvik_model_pkg::*;

  real first;

  initial begin
    first = 0.0;
    out_v = 0.0;
  end

  always @(posedge clock) begin
    assert (in_v >= -INPUT_MAX_V && in_v <= INPUT_MAX_V)
      else $error("la_stage: input %g V beyond +/- %g V", in_v, INPUT_MAX_V);
    first = pole_step(first, limit(in_v - OFFSET_V + trim_v, GAIN, SWING_V), POLE1_HZ);
    out_v <= pole_step(out_v, first, POLE2_HZ);
  end

endmodule
