// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) checker on 128 bits a
// cycle. Out of lock it predicts each bit from the received bits themselves
// and locks after LOCK_WORDS clean words. Locked, it runs its own reference
// from the received state, so every wrong bit is counted exactly once, three
// words later. An all-zero word satisfies both recurrences, so it blocks and
// clears lock.
module prbs_check #(
  parameter int LOCK_WORDS  = 4,
  parameter int LOSS_ERRORS = 16
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [127:0] data,
  input  logic         prbs31,
  input  logic         clear,
  output logic         locked,
  output logic [15:0]  error_count
);

  import bit_count_pkg::*;

  localparam int COUNT_WIDTH = $clog2(LOCK_WORDS + 1);

  logic [30:0]            history;
  logic [30:0]            reference;
  logic                   mode;
  logic [COUNT_WIDTH-1:0] clean_words;

  logic [152:0] received_stream;
  logic [127:0] predicted;
  logic [127:0] expected;
  logic [127:0] error_bits;
  logic [39:0]  group_errors;
  logic [7:0]   errors;
  logic         self_mismatch;
  logic         zero_word;
  logic [16:0]  error_sum;

  // Self-synchronous prediction from the received bits
  // Bit 31 + n of received_stream is bit n of this word, and the 31 bits
  // below it end the previous word.
  assign received_stream = {data[121:0], history};

  assign predicted = prbs31 ? received_stream[127:0] ^ received_stream[130:3]
                            : received_stream[151:24] ^ received_stream[152:25];

  assign self_mismatch = |(predicted ^ data);
  assign zero_word     = ~|data;

  // Free-running reference once locked
  assign expected = extend(reference, prbs31);
  assign error_sum = {1'b0, error_count} + {9'b0, errors};

  // Lock and error count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      reference   <= '0;
      mode        <= 1'b0;
      clean_words <= '0;
      locked      <= 1'b0;
      error_bits  <= '0;
      group_errors <= '0;
      errors      <= '0;
      error_count <= '0;
    end else begin
      history <= data[127:97];
      mode    <= prbs31;

      // Error bits, then their count in two stages, registered for timing
      error_bits <= locked ? data ^ expected : '0;
      for (int group = 0; group < 8; group++)
        group_errors[5*group +: 5] <= count_group(error_bits[16*group +: 16]);
      errors <= sum_groups(group_errors);

      if (mode != prbs31) begin
        locked      <= 1'b0;
        clean_words <= '0;
      end else if (!locked) begin
        reference <= data[127:97];
        if (zero_word || self_mismatch)
          clean_words <= '0;
        else if (clean_words == COUNT_WIDTH'(LOCK_WORDS - 1)) begin
          clean_words <= '0;
          locked      <= 1'b1;
        end else
          clean_words <= clean_words + 1'b1;
      end else begin
        reference <= expected[127:97];
        if (zero_word || errors > 8'(LOSS_ERRORS))
          locked <= 1'b0;
      end

      if (clear)
        error_count <= '0;
      else if (error_sum[16])
        error_count <= '1;
      else
        error_count <= error_sum[15:0];
    end

  // The reference is extended as many bits at a time as the recurrence
  // reaches back. For PRBS7 we use its fourth power, x^28 + x^24 + 1, which
  // every PRBS7 sequence also obeys, so a word takes 6 XOR levels, not 22.
  function automatic logic [127:0] extend(input logic [30:0] state, input logic long_pattern);
    logic [174:0] stream;
    stream = {144'b0, state};
    if (long_pattern)
      for (int n = 0; n < 128; n += 28)
        stream[n + 31 +: 28] = stream[n +: 28] ^ stream[n + 3 +: 28];
    else
      for (int n = 0; n < 128; n += 24)
        stream[n + 31 +: 24] = stream[n + 3 +: 24] ^ stream[n + 7 +: 24];
    return stream[158:31];
  endfunction

endmodule
