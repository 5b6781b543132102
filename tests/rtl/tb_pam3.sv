// Unit testbench of the 3b/2s map and demap.
`timescale 1ps / 1fs
module tb_pam3;

  logic [2:0] bits;
  logic [1:0] up, dn;
  logic [1:0] upper, lower;
  logic [2:0] back;
  logic       code_error;
  int         failures = 0;

  pam3_map map (
      .bits(bits),
      .up  (up),
      .dn  (dn)
  );

  pam3_demap demap (
      .upper     (upper),
      .lower     (lower),
      .bits      (back),
      .code_error(code_error)
  );

  // PAIRS of the reference mapping, first symbol then second
  int first_symbol[8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
  int second_symbol[8] = '{-1, 0, 1, -1, 1, -1, 0, 1};

  function automatic int symbol_of(input logic up_rail, input logic dn_rail);
    if (up_rail && !dn_rail) return 1;
    if (up_rail && dn_rail) return 0;
    if (!up_rail && dn_rail) return -1;
    return 99;
  endfunction

  function automatic int symbol_of_slicers(input logic upper_bit, input logic lower_bit);
    if (upper_bit && lower_bit) return 1;
    if (!upper_bit && lower_bit) return 0;
    if (!upper_bit && !lower_bit) return -1;
    return 99;
  endfunction

  initial begin
    // MAP
    for (int value = 0; value < 8; value++) begin
      bits = 3'(value);
      #10;
      if (symbol_of(up[0], dn[0]) != first_symbol[value] || symbol_of(up[1], dn[1]) != second_symbol[value]) begin
        $display("FAIL map %0d gives (%0d, %0d)", value, symbol_of(up[0], dn[0]), symbol_of(up[1], dn[1]));
        failures++;
      end
    end

    // DEMAP
    for (int pattern = 0; pattern < 16; pattern++) begin
      int  s0, s1, expected;
      logic valid;
      {upper[0], lower[0], upper[1], lower[1]} = 4'(pattern);
      #10;
      s0 = symbol_of_slicers(upper[0], lower[0]);
      s1 = symbol_of_slicers(upper[1], lower[1]);
      valid = 1'b0;
      expected = 0;
      for (int value = 0; value < 8; value++)
        if (first_symbol[value] == s0 && second_symbol[value] == s1) begin
          valid = 1'b1;
          expected = value;
        end
      if (code_error == valid || (valid && back != 3'(expected))) begin
        $display("FAIL demap (%0d, %0d) gives %0d with error %0d", s0, s1, back, code_error);
        failures++;
      end
    end

    // UNUSED PAIR AND NO SYMBOL
    {upper[0], lower[0], upper[1], lower[1]} = 4'b0101;
    #10;
    if (!code_error) begin
      $display("FAIL the pair (0, 0) is not a code error");
      failures++;
    end
    {upper[0], lower[0], upper[1], lower[1]} = 4'b1011;
    #10;
    if (!code_error) begin
      $display("FAIL the slicer pattern (1, 0) is not a code error");
      failures++;
    end

    if (failures == 0) $display("PASS tb_pam3");
    $finish;
  end

endmodule
