// Control and status registers on the register bus
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic        write_enable,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  output logic        enable,
  output logic        prbs31,
  output logic        mute_force,
  output logic        code_override,
  output logic        count_clear,
  output logic [5:0]  override_code,
  output logic [15:0] bias_wait,
  output logic [15:0] clock_timeout,
  output logic [15:0] settle_wait,
  output logic [15:0] trim_timeout,
  output logic [15:0] recheck_wait,
  output logic [15:0] lock_dwell,
  output logic [15:0] lock_timeout,

  input  logic [3:0]  state,
  input  logic [3:0]  error,
  input  logic        locked,
  input  logic [2:0]  rotation,
  input  logic        mute,
  input  logic [5:0]  code,
  input  logic [15:0] error_count,
  input  logic [15:0] cal_time
);

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] OVERRIDE      = 4'h1;
  localparam logic [3:0] BIAS_WAIT     = 4'h2;
  localparam logic [3:0] CLOCK_TIMEOUT = 4'h3;
  localparam logic [3:0] SETTLE_WAIT   = 4'h4;
  localparam logic [3:0] TRIM_TIMEOUT  = 4'h5;
  localparam logic [3:0] RECHECK_WAIT  = 4'h6;
  localparam logic [3:0] LOCK_DWELL    = 4'h7;
  localparam logic [3:0] LOCK_TIMEOUT  = 4'h8;
  localparam logic [3:0] STATUS        = 4'h9;
  localparam logic [3:0] CODE          = 4'hA;
  localparam logic [3:0] ERROR_COUNT   = 4'hB;
  localparam logic [3:0] CAL_TIME      = 4'hC;

  // Defaults in cycles of a 50 MHz bus clock
  localparam logic [15:0] BIAS_WAIT_DEFAULT     = 16'd50;
  localparam logic [15:0] CLOCK_TIMEOUT_DEFAULT = 16'd250;
  localparam logic [15:0] SETTLE_WAIT_DEFAULT   = 16'd500;
  localparam logic [15:0] TRIM_TIMEOUT_DEFAULT  = 16'd400;
  localparam logic [15:0] RECHECK_WAIT_DEFAULT  = 16'd300;
  localparam logic [15:0] LOCK_DWELL_DEFAULT    = 16'd50;
  localparam logic [15:0] LOCK_TIMEOUT_DEFAULT  = 16'd1000;

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable        <= 1'b0;
      prbs31        <= 1'b0;
      mute_force    <= 1'b0;
      code_override <= 1'b0;
      count_clear   <= 1'b0;
      override_code <= 6'd32;
      bias_wait     <= BIAS_WAIT_DEFAULT;
      clock_timeout <= CLOCK_TIMEOUT_DEFAULT;
      settle_wait   <= SETTLE_WAIT_DEFAULT;
      trim_timeout  <= TRIM_TIMEOUT_DEFAULT;
      recheck_wait  <= RECHECK_WAIT_DEFAULT;
      lock_dwell    <= LOCK_DWELL_DEFAULT;
      lock_timeout  <= LOCK_TIMEOUT_DEFAULT;
    end else if (write_enable)
      case (address)
        CONTROL:       {count_clear, code_override, mute_force, prbs31, enable} <= write_data[4:0];
        OVERRIDE:      override_code <= write_data[5:0];
        BIAS_WAIT:     bias_wait     <= write_data;
        CLOCK_TIMEOUT: clock_timeout <= write_data;
        SETTLE_WAIT:   settle_wait   <= write_data;
        TRIM_TIMEOUT:  trim_timeout  <= write_data;
        RECHECK_WAIT:  recheck_wait  <= write_data;
        LOCK_DWELL:    lock_dwell    <= write_data;
        LOCK_TIMEOUT:  lock_timeout  <= write_data;
        default: ;
      endcase

  // Reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      read_data <= '0;
    else
      case (address)
        CONTROL:       read_data <= {11'b0, count_clear, code_override, mute_force, prbs31, enable};
        OVERRIDE:      read_data <= {10'b0, override_code};
        BIAS_WAIT:     read_data <= bias_wait;
        CLOCK_TIMEOUT: read_data <= clock_timeout;
        SETTLE_WAIT:   read_data <= settle_wait;
        TRIM_TIMEOUT:  read_data <= trim_timeout;
        RECHECK_WAIT:  read_data <= recheck_wait;
        LOCK_DWELL:    read_data <= lock_dwell;
        LOCK_TIMEOUT:  read_data <= lock_timeout;
        STATUS:        read_data <= {3'b0, mute, rotation, locked, error, state};
        CODE:          read_data <= {10'b0, code};
        ERROR_COUNT:   read_data <= error_count;
        CAL_TIME:      read_data <= cal_time;
        default:       read_data <= '0;
      endcase

endmodule
