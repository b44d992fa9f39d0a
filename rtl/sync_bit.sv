// Two-flop synchroniser for a single bit
module sync_bit #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  // Clock-domain crossing: the first flop may go metastable, so the flow
  // needs a false path into meta
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RESET_VALUE;
      q    <= RESET_VALUE;
    end else begin
      meta <= d;
      q    <= meta;
    end

endmodule
