// Self-checking testbench of the logic around the word source and the DAC model
`timescale 1ns / 1ps

module tyrvik_logic_tb;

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

  localparam logic [3:0] LOCK   = 4'd7;
  localparam logic [3:0] READY  = 4'd8;
  localparam logic [3:0] FAILED = 4'd9;

  localparam real STEP_MV       = 1.0;
  localparam real BUS_PERIOD_NS = 20.0;
  localparam real CAL_LIMIT_US  = 40.0;

  logic         rst_n = 1'b1;
  logic         bus_clk = 1'b0;
  logic [3:0]   bus_address = '0;
  logic         bus_write_enable = 1'b0;
  logic [15:0]  bus_write_data = '0;
  logic [15:0]  bus_read_data;
  logic         word_clk = 1'b0;
  logic [63:0]  word;
  logic         data_clk;
  logic [127:0] data;
  logic         mute;
  logic [5:0]   dac_code;
  real          corr_mv;

  int failures = 0;
  int checks = 0;
  int unknown_outputs = 0;

  tyrvik_logic dut (.*);

  offset_dac_model #(.STEP_MV(STEP_MV)) dac (
    .code    (dac_code),
    .corr_mv (corr_mv)
  );

  word_source source (
    .word_clk (word_clk),
    .mute     (mute),
    .corr_mv  (corr_mv),
    .word     (word)
  );

  // Clocks that a case can stop
  bit bus_clock_on = 1'b0;
  bit word_clock_on = 1'b0;

  always #10 if (bus_clock_on) bus_clk = ~bus_clk;
  always #2 if (word_clock_on) word_clk = ~word_clk;

  // Host traffic after unmute, -1 to keep the traffic of the trim
  int traffic_after_unmute = -1;

  always @(negedge mute)
    if (traffic_after_unmute >= 0)
      source.traffic = traffic_after_unmute;

  // Any lock of the checker since the case began
  bit lock_seen = 1'b0;

  always @(posedge dut.half_locked)
    lock_seen = 1'b1;

  // Bus
  task automatic bus_write(input logic [3:0] address, input logic [15:0] value);
    @(negedge bus_clk);
    bus_address      = address;
    bus_write_data   = value;
    bus_write_enable = 1'b1;
    @(negedge bus_clk);
    bus_write_enable = 1'b0;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] value);
    @(negedge bus_clk);
    bus_address = address;
    @(negedge bus_clk);
    value = bus_read_data;
  endtask

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok)
      failures++;
    $display("check %s: %s %s", name, ok ? "pass" : "FAIL", detail);
  endtask

  function automatic int unknown_bits();
    logic [150:0] outputs;
    int count;
    outputs = {bus_read_data, data_clk, data, mute, dac_code};
    count = 0;
    for (int n = 0; n < $bits(outputs); n++)
      if (outputs[n] !== 1'b0 && outputs[n] !== 1'b1)
        count++;
    return count;
  endfunction

  // Asynchronous reset with both clocks stopped, checked before any edge
  task automatic reset_stopped(input string name);
    int unknown;
    bus_clock_on  = 1'b0;
    word_clock_on = 1'b0;
    #40;
    rst_n = 1'b0;
    #1;
    unknown = unknown_bits();
    unknown_outputs += unknown;
    check({name, "_reset_known"}, unknown == 0, $sformatf("unknown output bits %0d", unknown));
    check({name, "_reset_mute"}, mute === 1'b1, $sformatf("mute %b", mute));
    check({name, "_reset_code"}, dac_code === 6'd32, $sformatf("code %0d", dac_code));
  endtask

  // New case: source settings back to quiet, reset, clocks on
  task automatic start_case(input string name, input real offset_mv, input bit word_clock);
    reset_stopped(name);
    source.offset_mv     = offset_mv;
    source.traffic       = source.QUIET;
    source.traffic_mvppd = 40.0;
    source.leak          = 0.25;
    source.noise_mv      = 0.5;
    source.step_on       = 1'b0;
    source.step_mv       = 0.0;
    source.tau_us        = 5.8;
    source.rotation      = 0;
    source.slip          = 0;
    source.inject        = '0;
    source.injected      = 0;
    traffic_after_unmute = -1;
    lock_seen            = 1'b0;
    #50;
    bus_clock_on  = 1'b1;
    word_clock_on = word_clock;
    #100;
    rst_n = 1'b1;
    repeat (4) @(posedge bus_clk);
  endtask

  // Poll the status until the sequencer reaches one of two states or fails
  task automatic wait_state(input logic [3:0] target, input int limit, output logic [15:0] status);
    for (int poll = 0; poll < limit; poll++) begin
      bus_read(STATUS, status);
      if (status[3:0] >= target || status[3:0] == FAILED)
        return;
      repeat (8) @(posedge bus_clk);
    end
  endtask

  // Case names carry the sign as a word and p for the decimal point
  function automatic string signed_name(input real value_mv);
    int tenths;
    tenths = int'($floor((value_mv < 0.0 ? -value_mv : value_mv) * 10.0 + 0.5));
    if (value_mv < 0.0)
      return $sformatf("minus%0dp%0d", tenths / 10, tenths % 10);
    return $sformatf("plus%0dp%0d", tenths / 10, tenths % 10);
  endfunction

  function automatic string pattern_name(input bit prbs31);
    if (prbs31)
      return "prbs31";
    return "prbs7";
  endfunction

  function automatic real residual_mv(input real offset_mv, input logic [5:0] code);
    return offset_mv + (real'(code) - 32.0) * STEP_MV;
  endfunction

  // Start the step of a host that went quiet holding a 1, at the moment
  // calibration mutes the input
  bit step_armed = 1'b0;

  always @(posedge bus_clk)
    if (step_armed && dut.sequence_control.state == 4'd3) begin
      source.step_on    = 1'b1;
      source.step_start = $realtime;
      step_armed        = 1'b0;
    end

  // Cases
  task automatic offset_in_range(input real offset_mv);
    string       name;
    logic [15:0] status;
    logic [15:0] code;
    logic [15:0] cal_time;
    real         residual;
    name = {"offset_", signed_name(offset_mv)};
    start_case(name, offset_mv, 1'b1);
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    bus_read(CODE, code);
    bus_read(CAL_TIME, cal_time);
    residual = residual_mv(offset_mv, dac_code);
    check({name, "_done"}, status[3:0] == LOCK && status[7:4] == 4'd0,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));
    check({name, "_residual"}, residual <= STEP_MV && residual >= -STEP_MV,
          $sformatf("code %0d residual %0.2f mV", dac_code, residual));
    check({name, "_code_register"}, code[5:0] == dac_code, $sformatf("register %0d output %0d", code[5:0], dac_code));
    check({name, "_cal_time"}, real'(cal_time) * BUS_PERIOD_NS / 1000.0 < CAL_LIMIT_US,
          $sformatf("%0.2f us", real'(cal_time) * BUS_PERIOD_NS / 1000.0));
  endtask

  task automatic offset_out_of_range(input real offset_mv, input logic [3:0] error, input logic [5:0] end_code);
    string       name;
    logic [15:0] status;
    name = {"out_of_range_", signed_name(offset_mv)};
    start_case(name, offset_mv, 1'b1);
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    check({name, "_error"}, status[3:0] == FAILED && status[7:4] == error,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));
    check({name, "_code"}, dac_code == end_code, $sformatf("code %0d", dac_code));
    check({name, "_muted"}, mute === 1'b1 && status[8] == 1'b0, $sformatf("mute %b lock %b", mute, status[8]));
    check({name, "_never_locked"}, !lock_seen, $sformatf("lock seen %b", lock_seen));
  endtask

  task automatic busy_input(input string name, input real offset_mv, input int traffic);
    logic [15:0] status;
    start_case(name, offset_mv, 1'b1);
    source.traffic = traffic;
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    check({name, "_not_quiet"}, status[3:0] == FAILED && status[7:4] == 4'd5,
          $sformatf("state %0d error %0d code %0d", status[3:0], status[7:4], dac_code));
    check({name, "_muted"}, mute === 1'b1, $sformatf("mute %b", mute));
  endtask

  task automatic decaying_step(input real offset_mv, input real step_mv, input bit retrim);
    string       name;
    logic [15:0] status;
    logic [15:0] cal_time;
    real         residual;
    name = {"step_", signed_name(step_mv)};
    start_case(name, offset_mv, 1'b1);
    source.step_mv = step_mv;
    source.tau_us  = 5.8;
    step_armed     = 1'b1;
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    bus_read(CAL_TIME, cal_time);
    residual = residual_mv(offset_mv, dac_code);
    check({name, "_done"}, status[3:0] == LOCK && status[7:4] == 4'd0,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));
    check({name, "_settled_code"}, residual <= STEP_MV && residual >= -STEP_MV,
          $sformatf("code %0d residual after the step %0.2f mV", dac_code, residual));
    check({name, "_cal_time"}, real'(cal_time) * BUS_PERIOD_NS / 1000.0 < CAL_LIMIT_US,
          $sformatf("%0.2f us", real'(cal_time) * BUS_PERIOD_NS / 1000.0));
    check({name, "_retrim"}, (dut.sequence_control.rechecks == 2'd2) == retrim,
          $sformatf("repeats %0d", dut.sequence_control.rechecks));
    step_armed = 1'b0;
  endtask

  // Lock at one lane rotation or word boundary, then injected errors counted
  // exactly. A moved boundary keeps the serial order, so it locks at rotation 0.
  task automatic lock_and_count(input bit prbs31, input int rotation, input int slip);
    string       name;
    logic [15:0] status;
    logic [15:0] count;
    int          errors;
    if (slip == 0)
      name = $sformatf("%s_rotation%0d", pattern_name(prbs31), rotation);
    else
      name = $sformatf("%s_rotation%0d_slip%0d", pattern_name(prbs31), rotation, slip);
    start_case(name, 1.5, 1'b1);
    source.rotation      = rotation;
    source.slip          = slip;
    traffic_after_unmute = prbs31 ? source.PRBS31 : source.PRBS7;
    bus_write(SETTLE_WAIT, 16'd25);
    bus_write(RECHECK_WAIT, 16'd25);
    bus_write(CONTROL, {14'b0, prbs31, 1'b1});
    wait_state(READY, 800, status);
    check({name, "_lock"}, status[3:0] == READY && status[8] == 1'b1,
          $sformatf("state %0d error %0d lock %b", status[3:0], status[7:4], status[8]));
    check({name, "_rotation"}, status[11:9] == 3'(rotation), $sformatf("rotation %0d", status[11:9]));

    // Errors, one bit per word, three words apart
    bus_write(CONTROL, {11'b0, 1'b1, 2'b0, prbs31, 1'b1});
    repeat (4) @(posedge bus_clk);
    bus_write(CONTROL, {14'b0, prbs31, 1'b1});
    repeat (4) @(posedge bus_clk);
    errors = 3 + rotation + slip + (prbs31 ? 8 : 0);
    for (int error = 0; error < errors; error++) begin
      @(posedge word_clk);
      source.inject[(7 * error + 5) % 64] = 1'b1;
      repeat (3) @(posedge word_clk);
    end
    repeat (20) @(posedge bus_clk);
    bus_read(ERROR_COUNT, count);
    bus_read(STATUS, status);
    check({name, "_error_count"}, count == 16'(errors) && source.injected == errors,
          $sformatf("counted %0d injected %0d", count, source.injected));
    check({name, "_lock_held"}, status[8] == 1'b1, $sformatf("lock %b", status[8]));
  endtask

  initial begin
    logic [15:0] status;
    logic [15:0] value;
    logic [15:0] cal_time;
    int          wait_cycles;

    // Reset at time zero, no clock has run yet
    reset_stopped("power_up");

    // Register defaults and write-back
    start_case("registers", 0.0, 1'b1);
    bus_read(SETTLE_WAIT, value);
    check("default_settle_wait", value == 16'd500, $sformatf("%0d", value));
    bus_read(RECHECK_WAIT, value);
    check("default_recheck_wait", value == 16'd300, $sformatf("%0d", value));
    bus_read(TRIM_TIMEOUT, value);
    check("default_trim_timeout", value == 16'd400, $sformatf("%0d", value));
    bus_read(CLOCK_TIMEOUT, value);
    check("default_clock_timeout", value == 16'd250, $sformatf("%0d", value));
    bus_read(STATUS, value);
    check("idle_after_reset", value[3:0] == 4'd0 && value[7:4] == 4'd0 && value[12] == 1'b1,
          $sformatf("status %h", value));
    bus_write(LOCK_DWELL, 16'h1234);
    bus_read(LOCK_DWELL, value);
    check("write_read_lock_dwell", value == 16'h1234, $sformatf("%h", value));
    bus_write(OVERRIDE, 16'd11);
    bus_write(CONTROL, 16'h0008);
    @(posedge bus_clk);
    bus_read(CODE, value);
    check("code_override", dac_code == 6'd11 && value[5:0] == 6'd11, $sformatf("output %0d register %0d", dac_code, value[5:0]));
    bus_write(CONTROL, 16'h0000);
    @(posedge bus_clk);
    check("override_released", dac_code == 6'd32, $sformatf("output %0d", dac_code));

    // Offsets in range, both signs
    offset_in_range(3.3);
    offset_in_range(9.6);
    offset_in_range(17.2);
    offset_in_range(26.4);
    offset_in_range(-4.1);
    offset_in_range(-10.7);
    offset_in_range(-18.5);
    offset_in_range(-27.3);

    // Out of range at both ends
    offset_out_of_range(36.0, 4'd3, 6'd0);
    offset_out_of_range(-36.0, 4'd4, 6'd63);

    // All-zero words from a large negative offset: stuck, never a lock
    offset_out_of_range(-60.0, 4'd4, 6'd63);
    check("minus60_all_zero_words", data == '0, $sformatf("ones %0d", $countones(data)));

    // Host traffic during trim
    busy_input("prbs31_during_trim", 2.0, source.PRBS31);
    busy_input("random_during_trim", -6.0, source.RANDOM);
    busy_input("prbs7_during_trim", 4.0, source.PRBS7);

    // Decaying step on the muted input
    decaying_step(6.4, 5.7, 1'b0);
    decaying_step(-3.6, -5.7, 1'b0);

    // A larger step moves the code at the first repeat, so trim runs again
    decaying_step(2.0, 25.0, 1'b1);

    // A level that keeps moving through every repeat
    start_case("drifting", 2.0, 1'b1);
    source.step_mv = 30.0;
    source.tau_us  = 40.0;
    step_armed     = 1'b1;
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    bus_read(CAL_TIME, cal_time);
    check("drifting_not_settled", status[3:0] == FAILED && status[7:4] == 4'd6,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));
    check("drifting_muted", mute === 1'b1, $sformatf("mute %b", mute));
    check("drifting_cal_time", real'(cal_time) * BUS_PERIOD_NS / 1000.0 < CAL_LIMIT_US,
          $sformatf("%0.2f us to the error", real'(cal_time) * BUS_PERIOD_NS / 1000.0));
    step_armed = 1'b0;

    // Trim time-out far shorter than a search
    start_case("trim_timeout", 20.0, 1'b1);
    bus_write(TRIM_TIMEOUT, 16'd20);
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 400, status);
    check("trim_timeout_error", status[3:0] == FAILED && status[7:4] == 4'd2,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));

    // No word clock: the bus clock alone reaches the error
    start_case("no_word_clock", 0.0, 1'b0);
    bus_write(CONTROL, 16'h0001);
    wait_state(LOCK, 100, status);
    check("no_word_clock_error", status[3:0] == FAILED && status[7:4] == 4'd1,
          $sformatf("state %0d error %0d", status[3:0], status[7:4]));
    check("no_word_clock_muted", mute === 1'b1 && dac_code === 6'd32, $sformatf("mute %b code %0d", mute, dac_code));

    // Reset during trim, with both clocks stopped at once
    start_case("trim_interrupted", 20.0, 1'b1);
    bus_write(CONTROL, 16'h0001);
    wait_cycles = 0;
    while (dut.sequence_control.state != 4'd4 || dac_code > 6'd26) begin
      @(posedge bus_clk);
      wait_cycles++;
      if (wait_cycles > 2000)
        break;
    end
    check("trim_interrupted_in_trim", dut.sequence_control.state == 4'd4 && dac_code != 6'd32,
          $sformatf("state %0d code %0d", dut.sequence_control.state, dac_code));
    reset_stopped("trim_interrupted");

    // Data stuck low after unmute: no lock
    start_case("stuck_low", 2.5, 1'b1);
    traffic_after_unmute = source.STUCK;
    bus_write(SETTLE_WAIT, 16'd25);
    bus_write(RECHECK_WAIT, 16'd25);
    bus_write(CONTROL, 16'h0001);
    wait_state(READY, 800, status);
    check("stuck_low_no_lock", status[3:0] == FAILED && status[7:4] == 4'd7 && status[8] == 1'b0,
          $sformatf("state %0d error %0d lock %b", status[3:0], status[7:4], status[8]));
    check("stuck_low_never_locked", !lock_seen, $sformatf("lock seen %b", lock_seen));

    // Lock and exact error count at every lane rotation
    for (int rotation = 0; rotation < 8; rotation++)
      lock_and_count(1'b0, rotation, 0);
    for (int rotation = 0; rotation < 8; rotation++)
      lock_and_count(1'b1, rotation, 0);

    // The same at every word boundary that a divider start state can leave
    for (int slip = 1; slip < 8; slip++)
      lock_and_count(1'b0, 0, slip);
    for (int slip = 1; slip < 8; slip++)
      lock_and_count(1'b1, 0, slip);

    // Error count saturates. The count is forced close to full, because
    // reaching it through the lane would take 4096 words of errors.
    @(negedge data_clk);
    force dut.prbs.error_count = 16'hfff8;
    @(negedge data_clk);
    release dut.prbs.error_count;
    for (int error = 0; error < 12; error++) begin
      @(posedge word_clk);
      source.inject[(11 * error + 2) % 64] = 1'b1;
      repeat (3) @(posedge word_clk);
    end
    repeat (20) @(posedge bus_clk);
    bus_read(ERROR_COUNT, value);
    check("error_count_saturates", value == 16'hffff, $sformatf("count %h", value));

    // All-zero words clear a lock
    source.traffic = source.STUCK;
    repeat (20) @(posedge bus_clk);
    bus_read(STATUS, status);
    check("all_zero_clears_lock", status[8] == 1'b0, $sformatf("lock %b", status[8]));

    // Manual mute on a running lane
    bus_write(CONTROL, 16'h0007);
    bus_read(STATUS, status);
    check("mute_force", mute === 1'b1 && status[12] == 1'b1 && status[3:0] == READY,
          $sformatf("mute %b status %h", mute, status));

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
