// Receive lane from the bench driver to the converter outputs, real-number blocks.
// Every block steps on one sample clock of UI/16. OFFSET_V is the input that
// nulls the lane at code 32, and the offset DAC's correction comes in referred to
// the same input, so the offset after trim is OFFSET_V less the correction.
`timescale 1fs / 1fs
module lane_model #(
  parameter TAPS_FILE = "channel/pulse_taps.txt",
  parameter real PREAMP_GAIN = 2.0,
  parameter real PREAMP_POLE1_HZ = 60e9,
  parameter real PREAMP_POLE2_HZ = 0.0,
  parameter real PREAMP_SWING_V = 0.5,
  parameter real OFFSET_V = 0.0,
  parameter real MUTE_LEAK = 0.25,
  parameter real LA1_GAIN = 2.8,
  parameter real LA1_POLE1_HZ = 30e9,
  parameter real LA1_POLE2_HZ = 0.0,
  parameter real LA1_SWING_V = 0.4,
  parameter real LA2_GAIN = 2.8,
  parameter real LA2_POLE1_HZ = 30e9,
  parameter real LA2_POLE2_HZ = 0.0,
  parameter real LA2_SWING_V = 0.4,
  parameter real LA3_GAIN = 2.8,
  parameter real LA3_POLE1_HZ = 30e9,
  parameter real LA3_POLE2_HZ = 0.0,
  parameter real LA3_SWING_V = 0.4,
  parameter real CLOCK_PHASE_S = 31.25e-12,
  parameter real APERTURE_S = 0.0,
  parameter real WINDOW_S = 4e-12,
  parameter real CLK_Q_S = 7e-12,
  parameter real TAU_S = 1e-12,
  parameter real KNEE_V = 0.5,
  parameter real DEAD_BAND_V = 0.0,
  parameter real LATCH_CLK_Q_S = 30e-12,
  parameter real CONVERTER_DELAY_S = 100e-12
) (
  input logic clock,
  input logic start,
  input logic bit_in,
  input real amplitude_v,
  input logic mute,
  input real correction_v,
  output real pad_v,
  output real preamp_v,
  output real flip_flop_in_v,
  output logic q,
  output logic q_strobe,
  output real decision_s,
  output int late,
  output logic [7:0] word,
  output logic word_strobe,
  output real demux_delay_s
);

  real term_v, la1_v, la2_v, trim_v;
  logic [7:0] demux_word;
  logic demux_strobe;

  // DAC steers la_stage1's tail, so its correction enters there scaled by the preamp gain
  assign trim_v = correction_v * PREAMP_GAIN;

  channel #(.TAPS_FILE(TAPS_FILE)) channel_model (
    .clock, .start, .bit_in, .amplitude_v, .pad_v);

  rx_term termination (.clock, .pad_v, .out_v(term_v));

  preamp #(.GAIN(PREAMP_GAIN), .POLE1_HZ(PREAMP_POLE1_HZ), .POLE2_HZ(PREAMP_POLE2_HZ),
           .OFFSET_V(OFFSET_V), .SWING_V(PREAMP_SWING_V), .MUTE_LEAK(MUTE_LEAK))
    preamplifier (.clock, .mute, .in_v(term_v), .out_v(preamp_v));

  la_stage #(.GAIN(LA1_GAIN), .POLE1_HZ(LA1_POLE1_HZ), .POLE2_HZ(LA1_POLE2_HZ),
             .SWING_V(LA1_SWING_V))
    la_stage1 (.clock, .in_v(preamp_v), .trim_v, .out_v(la1_v));

  la_stage #(.GAIN(LA2_GAIN), .POLE1_HZ(LA2_POLE1_HZ), .POLE2_HZ(LA2_POLE2_HZ),
             .SWING_V(LA2_SWING_V))
    la_stage2 (.clock, .in_v(la1_v), .trim_v(0.0), .out_v(la2_v));

  la_stage #(.GAIN(LA3_GAIN), .POLE1_HZ(LA3_POLE1_HZ), .POLE2_HZ(LA3_POLE2_HZ),
             .SWING_V(LA3_SWING_V))
    la_stage3 (.clock, .in_v(la2_v), .trim_v(0.0), .out_v(flip_flop_in_v));

  ff_retime #(.CLOCK_PHASE_S(CLOCK_PHASE_S), .APERTURE_S(APERTURE_S), .WINDOW_S(WINDOW_S),
              .CLK_Q_S(CLK_Q_S), .TAU_S(TAU_S), .KNEE_V(KNEE_V),
              .DEAD_BAND_V(DEAD_BAND_V))
    retime (.clock, .start, .in_v(flip_flop_in_v), .q, .strobe(q_strobe), .decision_s, .late);

  demux #(.LATCH_CLK_Q_S(LATCH_CLK_Q_S))
    demux_tree (.clock, .strobe(q_strobe), .q, .word(demux_word), .word_strobe(demux_strobe),
                .delay_s(demux_delay_s));

  cml2cmos #(.DELAY_S(CONVERTER_DELAY_S))
    converters (.clock, .in_word(demux_word), .in_strobe(demux_strobe), .out_word(word),
                .out_strobe(word_strobe));

endmodule
