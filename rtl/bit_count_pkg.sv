// Ones count of a 128-bit word in two register stages, shared by the offset loop and the PRBS checker
package bit_count_pkg;

  // Icarus 13 miscounts $countones of a part-select with a variable index,
  // so each group is passed through a function argument first
  function automatic logic [4:0] count_group(input logic [15:0] bits);
    return 5'($countones(bits));
  endfunction

  function automatic logic [7:0] sum_groups(input logic [39:0] groups);
    logic [7:0] total;
    total = '0;
    for (int group = 0; group < 8; group++)
      total = total + {3'b0, groups[5*group +: 5]};
    return total;
  endfunction

endpackage
