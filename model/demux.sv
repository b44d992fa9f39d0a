// 1:8 demultiplexer tree, three levels of CML latches
`timescale 1fs / 1fs
module demux #(
  parameter real LATCH_CLK_Q_S = 30e-12
) (
  input logic clock,
  input logic strobe,
  input logic q,
  output logic [7:0] word,
  output logic word_strobe,
  output real delay_s
);
  import tyrvik_model_pkg::*;

  logic [7:0] shift;
  int count;

  // level one settles within its own half period, one unit interval
  initial begin
    assert (LATCH_CLK_Q_S > 0.0 && LATCH_CLK_Q_S < UI_S)
      else $fatal(1, "demux: latch clock-to-output %g s does not fit a unit interval", LATCH_CLK_Q_S);
    shift = 8'h00;
    word = 8'h00;
    word_strobe = 1'b0;
    count = 0;
    delay_s = 3 * LATCH_CLK_Q_S;
  end

  // the first bit of each group lands on word[0]
  always @(posedge clock) begin
    word_strobe <= 1'b0;
    if (strobe) begin
      shift = {q, shift[7:1]};
      count = count + 1;
      if (count == 8) begin
        word <= shift;
        word_strobe <= 1'b1;
        count = 0;
      end
    end
  end

endmodule
