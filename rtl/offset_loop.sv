// Offset trim with the input muted. Each step skips SETTLE_WORDS words for the
// new code to reach the word, counts the ones in COUNT_WORDS words against
// half and steps the code by the sign (more ones steps the code down). It
// stops at the second reversal, keeps the closer of the last two codes, and
// then checks the input is quiet: three codes up must give nearly all ones
// and three codes down nearly all zeros, else the result is NOT_QUIET.
module offset_loop #(
  parameter int SETTLE_WORDS = 6,
  parameter int COUNT_WORDS  = 8,
  parameter int CHECK_STEPS  = 3
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         run,
  input  logic [127:0] data,
  output logic [5:0]   code,
  output logic         done,
  output logic [1:0]   result
);

  import bit_count_pkg::*;

  localparam logic [1:0] RESULT_OK         = 2'd0;
  localparam logic [1:0] RESULT_STUCK_LOW  = 2'd1;
  localparam logic [1:0] RESULT_STUCK_HIGH = 2'd2;
  localparam logic [1:0] RESULT_NOT_QUIET  = 2'd3;

  localparam int TOTAL  = 128 * COUNT_WORDS;
  localparam int WIDTH  = $clog2(TOTAL + 1);
  localparam int HALF   = TOTAL / 2;
  localparam int MARGIN = TOTAL / 16;
  localparam int WORDS  = SETTLE_WORDS + COUNT_WORDS;
  localparam int WORD_COUNT_WIDTH = $clog2(WORDS);

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    CHECK_HIGH,
    CHECK_LOW,
    FINISHED
  } phase_t;

  phase_t                      phase;
  logic [WORD_COUNT_WIDTH-1:0] word_index;
  logic [39:0]                 group_ones;
  logic [7:0]                  word_ones;
  logic [WIDTH-1:0]            ones;
  logic [WIDTH-1:0]            window_ones;
  logic                        decide;
  logic                        last_word;
  logic [WIDTH-1:0]            total_ones;
  logic                        total_high;
  logic [WIDTH-1:0]            total_miss;
  logic                        high;
  logic [WIDTH-1:0]            miss;

  logic                        have_last;
  logic                        last_down;
  logic                        reversed;
  logic [5:0]                  last_code;
  logic [WIDTH-1:0]            last_miss;
  logic [5:0]                  best_code;
  logic [5:0]                  best_now;
  logic                        high_side_ok;
  logic [5:0]                  check_high_code;
  logic [5:0]                  check_low_code;

  // Ones in the counting window
  // The count of each word takes two register stages and the window total
  // one more for timing, so the count lags the word by two cycles, which
  // SETTLE_WORDS covers, and the decision comes one cycle after the window.
  assign last_word  = word_index == WORD_COUNT_WIDTH'(WORDS - 1);
  assign total_ones = word_index >= WORD_COUNT_WIDTH'(SETTLE_WORDS) ? ones + WIDTH'(word_ones) : ones;
  assign total_high = total_ones > WIDTH'(HALF);
  assign total_miss = total_high ? total_ones - WIDTH'(HALF) : WIDTH'(HALF) - total_ones;
  assign best_now   = miss <= last_miss ? code : last_code;

  // Check codes, clamped to the DAC range
  assign check_high_code = best_code > 6'(63 - CHECK_STEPS) ? 6'd63 : best_code + 6'(CHECK_STEPS);
  assign check_low_code  = best_code < 6'(CHECK_STEPS) ? 6'd0 : best_code - 6'(CHECK_STEPS);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= IDLE;
      word_index   <= '0;
      group_ones <= '0;
      word_ones    <= '0;
      ones         <= '0;
      window_ones  <= '0;
      high         <= 1'b0;
      miss         <= '0;
      decide       <= 1'b0;
      code         <= 6'd32;
      done         <= 1'b0;
      result       <= RESULT_OK;
      have_last    <= 1'b0;
      last_down    <= 1'b0;
      reversed     <= 1'b0;
      last_code    <= 6'd32;
      last_miss    <= '0;
      best_code    <= 6'd32;
      high_side_ok <= 1'b0;
    end else if (!run) begin
      phase <= IDLE;
      done  <= 1'b0;
    end else begin
      for (int group = 0; group < 8; group++)
        group_ones[5*group +: 5] <= count_group(data[16*group +: 16]);
      word_ones <= sum_groups(group_ones);

      // Window of SETTLE_WORDS skipped and COUNT_WORDS counted, restarted
      // when the code changes
      if (phase != IDLE && phase != FINISHED) begin
        if (decide) begin
          decide     <= 1'b0;
          word_index <= '0;
          ones       <= '0;
        end else begin
          word_index <= last_word ? '0 : word_index + 1'b1;
          ones       <= last_word ? '0 : total_ones;
          if (last_word) begin
            window_ones <= total_ones;
            high        <= total_high;
            miss        <= total_miss;
            decide      <= 1'b1;
          end
        end
      end

      case (phase)
        IDLE: begin
          phase      <= SEARCH;
          word_index <= '0;
          ones       <= '0;
          decide     <= 1'b0;
          have_last  <= 1'b0;
          reversed   <= 1'b0;
          result     <= RESULT_OK;
        end

        // Step by sign until the second reversal
        SEARCH:
          if (decide) begin
            if (high && code == 6'd0) begin
              result <= RESULT_STUCK_LOW;
              phase  <= FINISHED;
            end else if (!high && code == 6'd63) begin
              result <= RESULT_STUCK_HIGH;
              phase  <= FINISHED;
            end else if (have_last && high != last_down && reversed) begin
              best_code <= best_now;
              code      <= best_now > 6'(63 - CHECK_STEPS) ? 6'd63 : best_now + 6'(CHECK_STEPS);
              phase     <= CHECK_HIGH;
            end else begin
              if (have_last && high != last_down)
                reversed <= 1'b1;
              have_last <= 1'b1;
              last_down <= high;
              last_code <= code;
              last_miss <= miss;
              code      <= high ? code - 1'b1 : code + 1'b1;
            end
          end

        // Quiet-input check either side of the result
        // A side clamped to within one code of the result is not judged,
        // because the residual offset alone can scatter its count.
        CHECK_HIGH:
          if (decide) begin
            high_side_ok <= window_ones >= WIDTH'(TOTAL - MARGIN) || check_high_code - best_code < 6'd2;
            code         <= check_low_code;
            phase        <= CHECK_LOW;
          end

        CHECK_LOW:
          if (decide) begin
            if (!high_side_ok || (window_ones > WIDTH'(MARGIN) && best_code - check_low_code >= 6'd2))
              result <= RESULT_NOT_QUIET;
            code  <= best_code;
            phase <= FINISHED;
          end

        FINISHED:
          done <= 1'b1;

        default:
          phase <= IDLE;
      endcase
    end

endmodule
