// Lane model run: bits from a file in, waveforms and decisions out
`timescale 1fs / 1fs
module lane_model_tb;

  // written beside the run by the bench: the block parameters and the files
  `include "lane_params.svh"

  localparam int STEPS = tyrvik_model_pkg::STEPS_PER_UI;
  localparam int MAX_BITS = 4096;

  logic clock;
  logic start;
  logic bit_in;
  logic mute;
  logic bits [MAX_BITS];
  int bit_count;
  int step;
  int wave, decisions;

  real pad_v, preamp_v, flip_flop_in_v, decision_s, demux_delay_s;
  logic q, q_strobe, word_strobe;
  logic [7:0] word;
  int late;

  lane_model #(
    .TAPS_FILE(TAPS_FILE),
    .PREAMP_GAIN(PREAMP_GAIN), .PREAMP_POLE1_HZ(PREAMP_POLE1_HZ),
    .PREAMP_POLE2_HZ(PREAMP_POLE2_HZ), .PREAMP_SWING_V(PREAMP_SWING_V),
    .OFFSET_V(OFFSET_V), .MUTE_LEAK(MUTE_LEAK),
    .LA1_GAIN(LA1_GAIN), .LA1_POLE1_HZ(LA1_POLE1_HZ), .LA1_POLE2_HZ(LA1_POLE2_HZ),
    .LA1_SWING_V(LA1_SWING_V),
    .LA2_GAIN(LA2_GAIN), .LA2_POLE1_HZ(LA2_POLE1_HZ), .LA2_POLE2_HZ(LA2_POLE2_HZ),
    .LA2_SWING_V(LA2_SWING_V),
    .LA3_GAIN(LA3_GAIN), .LA3_POLE1_HZ(LA3_POLE1_HZ), .LA3_POLE2_HZ(LA3_POLE2_HZ),
    .LA3_SWING_V(LA3_SWING_V),
    .CLOCK_PHASE_S(CLOCK_PHASE_S), .APERTURE_S(APERTURE_S), .WINDOW_S(WINDOW_S),
    .CLK_Q_S(CLK_Q_S), .TAU_S(TAU_S), .KNEE_V(KNEE_V), .DEAD_BAND_V(DEAD_BAND_V),
    .LATCH_CLK_Q_S(LATCH_CLK_Q_S), .CONVERTER_DELAY_S(CONVERTER_DELAY_S)
  ) lane (
    .clock, .start, .bit_in, .amplitude_v(AMPLITUDE_V), .mute, .correction_v(CORRECTION_V),
    .pad_v, .preamp_v, .flip_flop_in_v, .q, .q_strobe, .decision_s, .late, .word,
    .word_strobe, .demux_delay_s);

  // The models count steps, so the clock's rounding to whole femtoseconds does not matter.
  always #1953 clock = ~clock;

  initial begin : read_bits
    int handle, value;
    clock = 1'b0;
    start = 1'b0;
    mute = MUTE;
    step = 0;
    handle = $fopen(BITS_FILE, "r");
    if (handle == 0)
      $fatal(1, "lane_model_tb: cannot open %s", BITS_FILE);
    bit_count = 0;
    while (bit_count < MAX_BITS && $fscanf(handle, "%d", value) == 1) begin
      if (value != 0 && value != 1)
        $fatal(1, "lane_model_tb: %s holds %0d, not a bit", BITS_FILE, value);
      bits[bit_count] = value[0];
      bit_count = bit_count + 1;
    end
    $fclose(handle);
    if (bit_count == 0)
      $fatal(1, "lane_model_tb: no bits in %s", BITS_FILE);
    wave = $fopen(WAVE_FILE, "w");
    decisions = $fopen(DECISION_FILE, "w");
    if (wave == 0 || decisions == 0)
      $fatal(1, "lane_model_tb: cannot write the output files");
    $fdisplay(wave, "step pad_v preamp_v flip_flop_in_v");
    $fdisplay(decisions, "step q decision_s");
    bit_in = bits[0];
    start = 1'b1;
  end

  always @(negedge clock) begin
    if (step >= bit_count * STEPS)
      start = 1'b0;
    else if (step % STEPS == 0)
      bit_in = bits[step / STEPS];
    if (step >= bit_count * STEPS + TAIL_STEPS) begin
      $fdisplay(decisions, "late %0d", late);
      $fdisplay(decisions, "demux_delay_s %.6e", demux_delay_s);
      $fclose(wave);
      $fclose(decisions);
      $finish;
    end
  end

  always @(posedge clock) begin
    $fdisplay(wave, "%0d %.9e %.9e %.9e", step, pad_v, preamp_v, flip_flop_in_v);
    if (q_strobe)
      $fdisplay(decisions, "%0d %0d %.6e", step, q, decision_s);
    if (word_strobe)
      $fdisplay(decisions, "word %0d %b", step, word);
    step <= step + 1;
  end

endmodule
