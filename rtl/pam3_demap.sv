// Two PAM3 slicer decisions back to three bits, with a code error flag.
module pam3_demap (
    input  logic [1:0] upper,  // upper slicer bit per symbol, index 0 received first
    input  logic [1:0] lower,  // lower slicer bit per symbol
    output logic [2:0] bits,
    output logic       code_error
);

  // SYMBOLS
  // (upper, lower) = (1, 1) is +1, (0, 1) is 0, (0, 0) is -1 and (1, 0) is no symbol.
  logic [3:0] pattern;
  assign pattern = {upper[0], lower[0], upper[1], lower[1]};

  // PAIR TABLE
  always @* begin
    code_error = 1'b0;
    case (pattern)
      4'b00_00: bits = 3'd0;
      4'b00_01: bits = 3'd1;
      4'b00_11: bits = 3'd2;
      4'b01_00: bits = 3'd3;
      4'b01_11: bits = 3'd4;
      4'b11_00: bits = 3'd5;
      4'b11_01: bits = 3'd6;
      4'b11_11: bits = 3'd7;
      default: begin
        bits = 3'd0;
        code_error = 1'b1;
      end
    endcase
  end

endmodule
