// Input termination: the pad voltage reaches the preamplifier unchanged
`timescale 1fs / 1fs
module rx_term #(
  // pad and ESD diodes stay linear below this differential level
  parameter real INPUT_MAX_V = 0.4
) (
  input logic clock,
  input real pad_v,
  output real out_v
);

  // Its pole is already in the channel's taps, which were simulated into rx_term.
  always @(posedge clock) begin
    assert (pad_v >= -INPUT_MAX_V && pad_v <= INPUT_MAX_V)
      else $error("rx_term: pad at %g V, beyond +/- %g V", pad_v, INPUT_MAX_V);
    out_v <= pad_v;
  end

endmodule
