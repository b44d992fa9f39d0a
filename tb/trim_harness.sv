// Offset trim from reset to the end of calibration, settings by plusarg
`timescale 1ns / 1ps

// The DAC comes in by macro, because Icarus cannot pass a parameter on to a
// string parameter
`ifndef DAC_STEP_MV
`define DAC_STEP_MV 1.0
`endif
`ifndef DAC_TABLE
`define DAC_TABLE ""
`endif

module trim_harness;

  localparam int BUS_CYCLES = 6000;
  localparam logic [3:0] SETTLE = 4'd3;
  localparam logic [3:0] LOCK   = 4'd7;
  localparam logic [3:0] FAILED = 4'd9;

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

  tyrvik_logic dut (.*);

  real          corr_mv;

  offset_dac_model #(.STEP_MV(`DAC_STEP_MV), .TABLE(`DAC_TABLE)) dac (
    .code    (dac_code),
    .corr_mv (corr_mv)
  );

  word_source source (
    .word_clk (word_clk),
    .mute     (mute),
    .corr_mv  (corr_mv),
    .word     (word)
  );

  // 50 MHz bus clock, 250 MHz word clock
  always #10 bus_clk = ~bus_clk;
  always #2 word_clk = ~word_clk;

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

  // Training trace, one line per 128-bit word while calibrating
  int      trace_file = 0;
  bit      calibrating = 1'b0;
  realtime mute_on = 0;

  always @(posedge data_clk)
    if (trace_file != 0 && calibrating)
      $fdisplay(trace_file, "%.4f,%0d,%0d", ($realtime - mute_on) / 1000.0, dac_code, $countones(data));

  // Decaying step from the moment calibration mutes the input
  always @(posedge bus_clk)
    if (!calibrating && dut.sequence_control.state == SETTLE) begin
      calibrating       = 1'b1;
      mute_on           = $realtime;
      source.step_on    = 1'b1;
      source.step_start = $realtime;
    end

  initial begin
    string       traffic;
    string       trace_path;
    real         value;
    int          seed;
    int          cycles;
    logic [15:0] status;
    logic [15:0] code;
    logic [15:0] cal_time;

    if ($value$plusargs("offset_mv=%f", value)) source.offset_mv = value;
    if ($value$plusargs("leak=%f", value)) source.leak = value;
    if ($value$plusargs("noise_mv=%f", value)) source.noise_mv = value;
    if ($value$plusargs("traffic_mvppd=%f", value)) source.traffic_mvppd = value;
    if ($value$plusargs("step_mv=%f", value)) source.step_mv = value;
    if ($value$plusargs("tau_us=%f", value)) source.tau_us = value;
    if ($value$plusargs("seed=%d", seed)) begin
      source.noise_seed   = seed;
      source.traffic_seed = seed + 7919;
    end
    if ($value$plusargs("traffic=%s", traffic)) begin
      if (traffic == "quiet")
        source.traffic = source.QUIET;
      else if (traffic == "prbs7")
        source.traffic = source.PRBS7;
      else if (traffic == "prbs31")
        source.traffic = source.PRBS31;
      else if (traffic == "random")
        source.traffic = source.RANDOM;
      else if (traffic == "stuck")
        source.traffic = source.STUCK;
      else
        $fatal(1, "trim_harness: unknown traffic %s", traffic);
    end
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0)
        $fatal(1, "trim_harness: cannot write %s", trace_path);
      $fdisplay(trace_file, "time_us,code,ones");
    end

    // Reset with no clock edge inside it, then enable
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (4) @(posedge bus_clk);
    bus_write(4'h0, 16'h0001);

    cycles = 0;
    while (cycles < BUS_CYCLES && dut.sequence_control.state != FAILED
           && dut.sequence_control.state < LOCK) begin
      @(posedge bus_clk);
      cycles++;
    end
    calibrating = 1'b0;

    bus_read(4'h9, status);
    bus_read(4'hA, code);
    bus_read(4'hC, cal_time);

    if (^{status, code, cal_time, mute, dac_code} === 1'bx)
      $display("result unknown = 1");
    else
      $display("result unknown = 0");
    $display("result finished = %0d", cycles < BUS_CYCLES);
    $display("result state = %0d", status[3:0]);
    $display("result error_code = %0d", status[7:4]);
    $display("result code = %0d", code[5:0]);
    $display("result cal_time_cycles = %0d", cal_time);
    $display("result bus_period_ns = 20");
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
