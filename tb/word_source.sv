// Lane stand-in that decides each bit and delivers 64-bit words as deser8 does
`timescale 1ns / 1ps

module word_source #(
  parameter int LATENCY = 2
) (
  input  logic        word_clk,
  input  logic        mute,
  input  real         corr_mv,
  output logic [63:0] word
);

  localparam int QUIET  = 0;
  localparam int PRBS7  = 1;
  localparam int PRBS31 = 2;
  localparam int RANDOM = 3;
  localparam int STUCK  = 4;

  // Set by the bench
  real         offset_mv     = 0.0;
  real         leak          = 0.25;
  real         noise_mv      = 0.5;
  int          traffic       = QUIET;
  real         traffic_mvppd = 40.0;
  real         step_mv       = 0.0;
  real         tau_us        = 5.8;
  realtime     step_start    = 0;
  bit          step_on       = 1'b0;
  int          rotation      = 0;
  int          slip          = 0;
  int          noise_seed    = 1;
  int          traffic_seed  = 7;
  logic [63:0] inject        = '0;
  int          injected      = 0;

  logic [6:0]  prbs7_state  = 7'h7f;
  logic [30:0] prbs31_state = 31'h7fffffff;
  logic [63:0] carried      = '0;
  logic [63:0] pipeline [LATENCY];

  initial begin
    word = '0;
    for (int index = 0; index < LATENCY; index++)
      pipeline[index] = '0;
  end

  // Gaussian noise comes from a table drawn once from the seed, read from a
  // random start each word, because $dist_normal on every bit is slow in Icarus
  localparam int NOISE_POINTS = 16384;
  real noise_table [NOISE_POINTS];
  bit  noise_ready = 1'b0;

  // Decision: v = v_host * g + v_offset + corr(code) + noise + decaying step
  always @(negedge word_clk) begin
    logic [63:0] serial;
    logic [63:0] slipped;
    logic [63:0] lanes;
    real         gain;
    real         swing_mv;
    real         base_mv;
    real         host_mv;
    int          noise_index;
    bit          data;

    if (!noise_ready) begin
      for (int index = 0; index < NOISE_POINTS; index++)
        noise_table[index] = real'($dist_normal(noise_seed, 0, 1000)) / 1000.0;
      noise_ready = 1'b1;
    end

    gain     = mute ? leak : 1.0;
    swing_mv = gain * traffic_mvppd / 2.0;
    base_mv  = offset_mv + corr_mv;
    if (step_on)
      base_mv += step_mv * $exp(-($realtime - step_start) / (tau_us * 1000.0));
    noise_index = $unsigned($random(noise_seed)) % NOISE_POINTS;

    // Serial bits, oldest first
    for (int n = 0; n < 64; n++) begin
      case (traffic)
        PRBS7: begin
          data = prbs7_state[6] ^ prbs7_state[5];
          prbs7_state = {prbs7_state[5:0], data};
        end
        PRBS31: begin
          data = prbs31_state[30] ^ prbs31_state[27];
          prbs31_state = {prbs31_state[29:0], data};
        end
        RANDOM:
          data = 1'($random(traffic_seed));
        default:
          data = 1'b0;
      endcase
      case (traffic)
        QUIET:   host_mv = 0.0;
        STUCK:   host_mv = -swing_mv;
        default: host_mv = data ? swing_mv : -swing_mv;
      endcase
      serial[n] = host_mv + base_mv + noise_mv * noise_table[noise_index] > 0.0;
      noise_index = (noise_index + 1) % NOISE_POINTS;
    end

    // Injected errors
    for (int n = 0; n < 64; n++)
      if (inject[n])
        injected++;
    serial ^= inject;
    inject = '0;

    // Word boundary moved by slip bits, as a divider start state moves it
    // The last slip bits of each word lead the next one, so lane k of cycle g
    // carries serial bit 8g + k - slip.
    for (int n = 0; n < 64; n++)
      slipped[n] = n < slip ? carried[64 - slip + n] : serial[n - slip];
    carried = serial;

    // Lanes rotated within each group of eight
    for (int group = 0; group < 8; group++)
      for (int lane = 0; lane < 8; lane++)
        lanes[8 * group + lane] = slipped[8 * group + (lane + rotation) % 8];

    // deser8 latency
    word <= pipeline[0];
    for (int index = 0; index < LATENCY - 1; index++)
      pipeline[index] = pipeline[index + 1];
    pipeline[LATENCY - 1] = lanes;
  end

endmodule
