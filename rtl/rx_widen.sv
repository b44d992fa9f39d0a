// Last 1:2 of the demultiplexer: two 64-bit words at 250 MHz become one
// 128-bit word at 125 MHz, with bit 0 the oldest. The lane rotation puts the
// eight lanes of each group back in serial order after a rotation of them. A
// divider's start state only moves the word boundary, which needs none.
module rx_widen (
  input  logic         word_clk,
  input  logic         word_rst_n,
  input  logic [63:0]  word,
  output logic         half_clk,
  input  logic         half_rst_n,
  input  logic [2:0]   rotation,
  output logic [127:0] data
);

  logic         half_state;
  logic [63:0]  early;
  logic [127:0] pair;
  logic [127:0] ordered;

  // Word pairing and the 125 MHz clock
  // The pair register changes on the edges where half_clk falls, so it holds
  // for a whole word clock either side of the rising half_clk edge.
  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      half_state <= 1'b0;
      early      <= '0;
      pair       <= '0;
    end else begin
      half_state <= ~half_state;
      if (!half_state)
        early <= word;
      else
        pair <= {word, early};
    end

  // The half clock leaves through a named buffer of the kit, because the
  // flow's tree builder crashes on a generated clock at a register output
`ifdef SYNTHESIS
  sg13g2_buf_4 half_clock_buffer (.A(half_state), .X(half_clk));
`else
  assign half_clk = half_state;
`endif

  // Lane rotation within each group of eight
  logic [7:0] keep;

  assign keep    = 8'hff << rotation;
  assign ordered = ((pair << rotation) & {16{keep}}) | ((pair >> (4'd8 - {1'b0, rotation})) & {16{~keep}});

  always_ff @(posedge half_clk or negedge half_rst_n)
    if (!half_rst_n)
      data <= '0;
    else
      data <= ordered;

endmodule
