// Bring-up sequence on the register bus clock, so it runs and can fail even
// when the lane never produces a word clock. It waits for the bias, for the
// word clock, and for the coupling network to settle after mute, then trims,
// repeats the trim later and trims again if the code has moved by more than
// one step, unmutes and steps the lane rotation until the checker locks.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] bias_wait,
  input  logic [15:0] clock_timeout,
  input  logic [15:0] settle_wait,
  input  logic [15:0] trim_timeout,
  input  logic [15:0] recheck_wait,
  input  logic [15:0] lock_dwell,
  input  logic [15:0] lock_timeout,
  input  logic        heartbeat,
  input  logic        locked,
  input  logic        trim_done,
  input  logic [1:0]  trim_result,
  input  logic [5:0]  trim_code,
  output logic        mute,
  output logic        trim_run,
  output logic [2:0]  rotation,
  output logic [3:0]  state,
  output logic [3:0]  error,
  output logic [5:0]  code,
  output logic [15:0] cal_time
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] BIAS    = 4'd1;
  localparam logic [3:0] CLOCK   = 4'd2;
  localparam logic [3:0] SETTLE  = 4'd3;
  localparam logic [3:0] TRIM    = 4'd4;
  localparam logic [3:0] HOLD    = 4'd5;
  localparam logic [3:0] RECHECK = 4'd6;
  localparam logic [3:0] LOCK    = 4'd7;
  localparam logic [3:0] READY   = 4'd8;
  localparam logic [3:0] FAILED  = 4'd9;

  localparam logic [3:0] ERROR_NONE        = 4'd0;
  localparam logic [3:0] ERROR_NO_CLOCK    = 4'd1;
  localparam logic [3:0] ERROR_TRIM_TIME   = 4'd2;
  localparam logic [3:0] ERROR_STUCK_LOW   = 4'd3;
  localparam logic [3:0] ERROR_STUCK_HIGH  = 4'd4;
  localparam logic [3:0] ERROR_NOT_QUIET   = 4'd5;
  localparam logic [3:0] ERROR_NOT_SETTLED = 4'd6;
  localparam logic [3:0] ERROR_NO_LOCK     = 4'd7;

  localparam int RECHECKS   = 2;
  localparam int HEARTBEATS  = 4;

  logic [15:0] timer;
  logic [15:0] dwell;
  logic        heartbeat_last;
  logic [2:0]  heartbeats;
  logic [1:0]  rechecks;
  logic        timing;
  logic [5:0]  code_moved;

  assign code_moved = trim_code > code ? trim_code - code : code - trim_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      error          <= ERROR_NONE;
      mute           <= 1'b1;
      trim_run       <= 1'b0;
      rotation       <= '0;
      code           <= 6'd32;
      cal_time       <= '0;
      timing         <= 1'b0;
      timer          <= '0;
      dwell          <= '0;
      heartbeat_last <= 1'b0;
      heartbeats     <= '0;
      rechecks       <= '0;
    end else begin
      timer          <= timer + 1'b1;
      heartbeat_last <= heartbeat;

      // Calibration time, from mute on at the settle step to unmute
      if (timing && cal_time != 16'hffff)
        cal_time <= cal_time + 1'b1;

      if (!enable) begin
        state    <= IDLE;
        mute     <= 1'b1;
        trim_run <= 1'b0;
        timing   <= 1'b0;
      end else
        case (state)
          IDLE: begin
            state      <= BIAS;
            error      <= ERROR_NONE;
            mute       <= 1'b1;
            timer      <= '0;
            heartbeats <= '0;
            rechecks   <= '0;
            rotation   <= '0;
          end

          BIAS:
            if (timer >= bias_wait) begin
              state <= CLOCK;
              timer <= '0;
            end

          // Word clock present: a few heartbeat edges within the time-out
          CLOCK:
            if (heartbeats == 3'(HEARTBEATS)) begin
              state    <= SETTLE;
              timer    <= '0;
              cal_time <= '0;
              timing   <= 1'b1;
            end else if (timer >= clock_timeout) begin
              state <= FAILED;
              error <= ERROR_NO_CLOCK;
            end else if (heartbeat != heartbeat_last)
              heartbeats <= heartbeats + 1'b1;

          SETTLE:
            if (locked) begin
              state  <= FAILED;
              error  <= ERROR_NOT_QUIET;
              timing <= 1'b0;
            end else if (timer >= settle_wait) begin
              state <= TRIM;
              timer <= '0;
            end

          // Trim, and the later repeat of it
          // The run request waits for done from the last trim to clear,
          // because done crosses back from the word domain with some delay.
          TRIM, RECHECK:
            if (locked) begin
              state    <= FAILED;
              error    <= ERROR_NOT_QUIET;
              trim_run <= 1'b0;
              timing   <= 1'b0;
            end else if (timer >= trim_timeout) begin
              state    <= FAILED;
              error    <= ERROR_TRIM_TIME;
              trim_run <= 1'b0;
              timing   <= 1'b0;
            end else if (!trim_run && !trim_done)
              trim_run <= 1'b1;
            else if (trim_run && trim_done) begin
              trim_run <= 1'b0;
              code     <= trim_code;
              timer    <= '0;
              if (trim_result != 2'd0) begin
                state  <= FAILED;
                error  <= trim_error(trim_result);
                timing <= 1'b0;
              end else if (state == TRIM || code_moved > 6'd1) begin
                if (rechecks == 2'(RECHECKS)) begin
                  state  <= FAILED;
                  error  <= ERROR_NOT_SETTLED;
                  timing <= 1'b0;
                end else begin
                  state    <= HOLD;
                  rechecks <= rechecks + 1'b1;
                end
              end else begin
                state  <= LOCK;
                mute   <= 1'b0;
                timing <= 1'b0;
                dwell  <= '0;
              end
            end

          HOLD:
            if (locked) begin
              state  <= FAILED;
              error  <= ERROR_NOT_QUIET;
              timing <= 1'b0;
            end else if (timer >= recheck_wait) begin
              state <= RECHECK;
              timer <= '0;
            end

          // PRBS lock, one lane rotation per dwell
          LOCK: begin
            dwell <= dwell + 1'b1;
            if (locked)
              state <= READY;
            else if (timer >= lock_timeout) begin
              state <= FAILED;
              error <= ERROR_NO_LOCK;
            end else if (dwell >= lock_dwell) begin
              rotation <= rotation + 1'b1;
              dwell    <= '0;
            end
          end

          READY, FAILED: ;

          default: begin
            state <= IDLE;
            mute  <= 1'b1;
          end
        endcase
    end

  function automatic logic [3:0] trim_error(input logic [1:0] result);
    case (result)
      2'd1:    return ERROR_STUCK_LOW;
      2'd2:    return ERROR_STUCK_HIGH;
      default: return ERROR_NOT_QUIET;
    endcase
  endfunction

endmodule
