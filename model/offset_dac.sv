// Offset DAC, input-referred: corr_mv = (code - 32) * STEP_MV, or a measured table
`timescale 1ns / 1ps

module offset_dac_model #(
  parameter real   STEP_MV = 1.0,
  parameter string TABLE   = ""
) (
  input  logic [5:0] code,
  output real        corr_mv
);

  real table_mv [0:63];
  bit  use_table;

  // Table of 64 input-referred values, code 0 first
  initial begin
    int  file;
    int  count;
    int  status;
    real value;
    string line;

    use_table = TABLE != "";
    if (use_table) begin
      file = $fopen(TABLE, "r");
      assert (file != 0) else $fatal(1, "offset_dac_model: cannot open table %s", TABLE);
      count = 0;
      while (!$feof(file)) begin
        status = $fgets(line, file);
        if (status != 0 && line != "\n") begin
          assert ($sscanf(line, "%f", value) == 1)
            else $fatal(1, "offset_dac_model: unreadable line %0d in %s: %s", count + 1, TABLE, line);
          assert (count < 64) else $fatal(1, "offset_dac_model: more than 64 numbers in %s", TABLE);
          table_mv[count] = value;
          count++;
        end
      end
      $fclose(file);
      assert (count == 64) else $fatal(1, "offset_dac_model: %0d numbers in %s, need 64", count, TABLE);
      for (int index = 1; index < 64; index++)
        assert (table_mv[index] > table_mv[index - 1])
          else $fatal(1, "offset_dac_model: table falls from code %0d to %0d", index - 1, index);
    end

    // A code set at time zero may have been read before the table
    if (^code !== 1'bx)
      corr_mv = correction(code);
  end

  always @(code) begin
    assert (^code !== 1'bx) else $fatal(1, "offset_dac_model: unknown code %b at %t", code, $time);
    corr_mv = correction(code);
  end

  function automatic real correction(input logic [5:0] value);
    if (use_table)
      return table_mv[value];
    return (real'(value) - 32.0) * STEP_MV;
  endfunction

endmodule
