// CML-to-CMOS converters: the demux word reaches 1.2 V logic after a fixed delay
`timescale 1fs / 1fs
module cml2cmos #(
  parameter real DELAY_S = 100e-12,
  parameter int DEPTH = 256
) (
  input logic clock,
  input logic [7:0] in_word,
  input logic in_strobe,
  output logic [7:0] out_word,
  output logic out_strobe
);
  import tyrvik_model_pkg::*;

  localparam int DELAY_STEPS = int'(DELAY_S / STEP_S);

  logic [7:0] words [DEPTH];
  logic strobes [DEPTH];
  int head;

  // the deserialiser samples one 2 GHz bit later, so the delay must fit in it
  initial begin
    assert (DELAY_S >= 0.0 && DELAY_S < 8 * UI_S)
      else $fatal(1, "cml2cmos: delay %g s is longer than a 2 GHz bit", DELAY_S);
    assert (DELAY_STEPS < DEPTH) else $fatal(1, "cml2cmos: delay line too short");
    for (int index = 0; index < DEPTH; index++) begin
      words[index] = 8'h00;
      strobes[index] = 1'b0;
    end
    head = 0;
    out_word = 8'h00;
    out_strobe = 1'b0;
  end

  always @(posedge clock) begin
    words[(head + DELAY_STEPS) % DEPTH] = in_word;
    strobes[(head + DELAY_STEPS) % DEPTH] = in_strobe;
    out_word <= words[head];
    out_strobe <= strobes[head];
    strobes[head] = 1'b0;
    head = (head + 1) % DEPTH;
  end

endmodule
