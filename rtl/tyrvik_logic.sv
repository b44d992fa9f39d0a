// Logic of the receive lane. The word clock domain widens the deserialiser's
// words and checks or counts them at 125 MHz, and the bus clock domain holds
// the registers and the bring-up sequence. Every signal between the two goes
// through a synchroniser or a handshake.
module tyrvik_logic (
  input  logic         rst_n,

  input  logic         bus_clk,
  input  logic [3:0]   bus_address,
  input  logic         bus_write_enable,
  input  logic [15:0]  bus_write_data,
  output logic [15:0]  bus_read_data,

  input  logic         word_clk,
  input  logic [63:0]  word,
  output logic         data_clk,
  output logic [127:0] data,

  output logic         mute,
  output logic [5:0]   dac_code
);

  logic        bus_rst_n;
  logic        word_rst_n;
  logic        half_rst_n;
  logic        half_clk;

  logic        enable;
  logic        prbs31;
  logic        mute_force;
  logic        code_override;
  logic        count_clear;
  logic [5:0]  override_code;
  logic [15:0] bias_wait;
  logic [15:0] clock_timeout;
  logic [15:0] settle_wait;
  logic [15:0] trim_timeout;
  logic [15:0] recheck_wait;
  logic [15:0] lock_dwell;
  logic [15:0] lock_timeout;

  logic [3:0]  state;
  logic [3:0]  error;
  logic [5:0]  sequence_code;
  logic [15:0] cal_time;
  logic        sequence_mute;
  logic        trim_run;
  logic [2:0]  bus_rotation;

  logic        half_prbs31;
  logic        half_clear;
  logic        half_trim_run;
  logic [2:0]  half_rotation;
  logic [127:0] ordered;
  logic        half_locked;
  logic [15:0] half_error_count;
  logic [5:0]  loop_code;
  logic        loop_done;
  logic [1:0]  loop_result;
  logic [3:0]  heartbeat_count;

  logic        heartbeat;
  logic        locked;
  logic [15:0] error_count;
  logic        trim_done;
  logic [1:0]  trim_result;
  logic [5:0]  trim_code;

  // Reset synchronisers: asserted at once, released on each domain's clock
  sync_bit bus_reset  (.clk(bus_clk),  .rst_n(rst_n), .d(1'b1), .q(bus_rst_n));
  sync_bit word_reset (.clk(word_clk), .rst_n(rst_n), .d(1'b1), .q(word_rst_n));
  sync_bit half_reset (.clk(half_clk), .rst_n(rst_n), .d(1'b1), .q(half_rst_n));

  // Word domain
  rx_widen widen (
    .word_clk   (word_clk),
    .word_rst_n (word_rst_n),
    .word       (word),
    .half_clk   (half_clk),
    .half_rst_n (half_rst_n),
    .rotation   (half_rotation),
    .data       (ordered)
  );

  assign data_clk = half_clk;
  assign data     = ordered;

  prbs_check prbs (
    .clk         (half_clk),
    .rst_n       (half_rst_n),
    .data        (ordered),
    .prbs31      (half_prbs31),
    .clear       (half_clear),
    .locked      (half_locked),
    .error_count (half_error_count)
  );

  offset_loop trim (
    .clk    (half_clk),
    .rst_n  (half_rst_n),
    .run    (half_trim_run),
    .data   (ordered),
    .code   (loop_code),
    .done   (loop_done),
    .result (loop_result)
  );

  // Heartbeat: half_clk / 16, slow enough for the bus clock to sample
  always_ff @(posedge half_clk or negedge half_rst_n)
    if (!half_rst_n)
      heartbeat_count <= '0;
    else
      heartbeat_count <= heartbeat_count + 1'b1;

  // Clock-domain crossings, bus to word domain
  sync_bit prbs31_sync   (.clk(half_clk), .rst_n(half_rst_n), .d(prbs31),      .q(half_prbs31));
  sync_bit clear_sync    (.clk(half_clk), .rst_n(half_rst_n), .d(count_clear), .q(half_clear));
  sync_bit trim_run_sync (.clk(half_clk), .rst_n(half_rst_n), .d(trim_run),    .q(half_trim_run));

  cdc_handshake #(.WIDTH(3)) rotation_cdc (
    .source_clk        (bus_clk),
    .source_rst_n      (bus_rst_n),
    .source_value      (bus_rotation),
    .destination_clk   (half_clk),
    .destination_rst_n (half_rst_n),
    .destination_value (half_rotation)
  );

  // Clock-domain crossings, word domain to bus
  sync_bit heartbeat_sync (.clk(bus_clk), .rst_n(bus_rst_n), .d(heartbeat_count[3]), .q(heartbeat));
  sync_bit locked_sync    (.clk(bus_clk), .rst_n(bus_rst_n), .d(half_locked),        .q(locked));

  cdc_handshake #(.WIDTH(16)) error_count_cdc (
    .source_clk        (half_clk),
    .source_rst_n      (half_rst_n),
    .source_value      (half_error_count),
    .destination_clk   (bus_clk),
    .destination_rst_n (bus_rst_n),
    .destination_value (error_count)
  );

  // Done, result and code cross together, so the sequencer never sees a
  // done with the code of an earlier trim
  cdc_handshake #(.WIDTH(9), .RESET_VALUE({1'b0, 2'd0, 6'd32})) trim_cdc (
    .source_clk        (half_clk),
    .source_rst_n      (half_rst_n),
    .source_value      ({loop_done, loop_result, loop_code}),
    .destination_clk   (bus_clk),
    .destination_rst_n (bus_rst_n),
    .destination_value ({trim_done, trim_result, trim_code})
  );

  // Bus domain
  regs registers (
    .clk           (bus_clk),
    .rst_n         (bus_rst_n),
    .address       (bus_address),
    .write_enable  (bus_write_enable),
    .write_data    (bus_write_data),
    .read_data     (bus_read_data),
    .enable        (enable),
    .prbs31        (prbs31),
    .mute_force    (mute_force),
    .code_override (code_override),
    .count_clear   (count_clear),
    .override_code (override_code),
    .bias_wait     (bias_wait),
    .clock_timeout (clock_timeout),
    .settle_wait   (settle_wait),
    .trim_timeout  (trim_timeout),
    .recheck_wait  (recheck_wait),
    .lock_dwell    (lock_dwell),
    .lock_timeout  (lock_timeout),
    .state         (state),
    .error         (error),
    .locked        (locked),
    .rotation      (bus_rotation),
    .mute          (mute),
    .code          (code_override ? override_code : sequence_code),
    .error_count   (error_count),
    .cal_time      (cal_time)
  );

  sequencer sequence_control (
    .clk           (bus_clk),
    .rst_n         (bus_rst_n),
    .enable        (enable),
    .bias_wait     (bias_wait),
    .clock_timeout (clock_timeout),
    .settle_wait   (settle_wait),
    .trim_timeout  (trim_timeout),
    .recheck_wait  (recheck_wait),
    .lock_dwell    (lock_dwell),
    .lock_timeout  (lock_timeout),
    .heartbeat     (heartbeat),
    .locked        (locked),
    .trim_done     (trim_done),
    .trim_result   (trim_result),
    .trim_code     (trim_code),
    .mute          (sequence_mute),
    .trim_run      (trim_run),
    .rotation      (bus_rotation),
    .state         (state),
    .error         (error),
    .code          (sequence_code),
    .cal_time      (cal_time)
  );

  // Outputs to the analog lane
  // The DAC code leaves the word domain and the override the bus domain.
  // Both are static while selected, and the DAC has no clock.
  assign mute     = sequence_mute | mute_force;
  assign dac_code = code_override ? override_code : loop_code;

endmodule
