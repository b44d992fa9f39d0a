// Multi-bit value carried between two clock domains by a toggle handshake.
// The source captures its value into a hold register and toggles a request.
// The destination synchronises the request, copies the hold register (stable
// by then) and returns the toggle as an acknowledge, which lets the source
// capture again, so the destination always sees a coherent, recent value.
module cdc_handshake #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_value,
  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_value
);

  logic             request;
  logic             acknowledge;
  logic             acknowledge_synced;
  logic             request_synced;
  logic [WIDTH-1:0] hold;

  // Source side
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request <= 1'b0;
      hold    <= RESET_VALUE;
    end else if (acknowledge_synced == request) begin
      hold    <= source_value;
      request <= ~request;
    end

  // Clock-domain crossing: acknowledge back to the source
  sync_bit acknowledge_sync (
    .clk   (source_clk),
    .rst_n (source_rst_n),
    .d     (acknowledge),
    .q     (acknowledge_synced)
  );

  // Clock-domain crossing: request to the destination. hold is read in the
  // destination domain only once the request has passed this synchroniser,
  // so the path from hold is a multicycle exception, not a false path.
  sync_bit request_sync (
    .clk   (destination_clk),
    .rst_n (destination_rst_n),
    .d     (request),
    .q     (request_synced)
  );

  // Destination side
  always_ff @(posedge destination_clk or negedge destination_rst_n)
    if (!destination_rst_n) begin
      acknowledge       <= 1'b0;
      destination_value <= RESET_VALUE;
    end else if (request_synced != acknowledge) begin
      acknowledge       <= request_synced;
      destination_value <= hold;
    end

endmodule
