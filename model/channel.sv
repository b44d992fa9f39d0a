// Host channel from the bench driver to the pad, as its pulse response
`timescale 1fs / 1fs
module channel #(
  parameter TAPS_FILE = "channel/pulse_taps.txt",
  parameter int TAPS = 1024,
  parameter real AMPLITUDE_MAX_V = 0.4
) (
  input logic clock,
  input logic start,
  input logic bit_in,
  input real amplitude_v,
  output real pad_v
);
  import tyrvik_model_pkg::*;

  real pulse [TAPS];
  real future [TAPS];
  int head;
  int phase;

  // taps file: comment lines, step_s, ui_s, taps, then one tap per line
  initial begin : read_taps
    int handle, count, found;
    real value;
    string line, key;
    handle = $fopen(TAPS_FILE, "r");
    if (handle == 0)
      $fatal(1, "channel: cannot open %s", TAPS_FILE);
    count = -1;
    while (!$feof(handle) && count < TAPS) begin
      found = $fgets(line, handle);
      if (found != 0 && line.len() > 1 && line[0] != "#") begin
        if (count < 0) begin
          found = $sscanf(line, "%s %g", key, value);
          if (found != 2)
            $fatal(1, "channel: unreadable line in %s: %s", TAPS_FILE, line);
          if (key == "step_s" && (value < 0.999 * STEP_S || value > 1.001 * STEP_S))
            $fatal(1, "channel: taps of %g s, the model steps %g s", value, STEP_S);
          if (key == "taps") begin
            if (value != TAPS)
              $fatal(1, "channel: %s holds %0d taps, expected %0d", TAPS_FILE, int'(value), TAPS);
            count = 0;
          end
        end else begin
          found = $sscanf(line, "%g", value);
          if (found != 1)
            $fatal(1, "channel: unreadable tap in %s: %s", TAPS_FILE, line);
          pulse[count] = value;
          count = count + 1;
        end
      end
    end
    $fclose(handle);
    if (count != TAPS)
      $fatal(1, "channel: %s ends after %0d of %0d taps", TAPS_FILE, count, TAPS);
    for (int index = 0; index < TAPS; index++)
      future[index] = 0.0;
    head = 0;
    phase = 0;
    pad_v = 0.0;
  end

  // pad(t) = A * sum_k s_k * p(t - k UI), with s_k = +1 or -1
  always @(posedge clock) begin
    if (start && phase == 0) begin
      assert (amplitude_v >= 0.0 && amplitude_v <= AMPLITUDE_MAX_V)
        else $error("channel: source amplitude %g V outside 0 to %g V", amplitude_v, AMPLITUDE_MAX_V);
      assert (!$isunknown(bit_in)) else $error("channel: unknown bit");
      for (int index = 0; index < TAPS; index++)
        future[(head + index) % TAPS] += (bit_in ? amplitude_v : -amplitude_v) * pulse[index];
    end
    if (start)
      phase = (phase + 1) % STEPS_PER_UI;
    pad_v <= future[head];
    future[head] = 0.0;
    head = (head + 1) % TAPS;
  end

endmodule
