// Three bits to a pair of PAM3 symbols on thermometer rails.
module pam3_map (
    input  logic [2:0] bits,  // first bit of the three is the MSB
    output logic [1:0] up,    // index 0 is the symbol sent first
    output logic [1:0] dn
);

  // SYMBOL RAILS
  // up = (s >= 0), dn = (s <= 0)
  localparam logic [1:0] MINUS = 2'b01;  // {up, dn}
  localparam logic [1:0] ZERO = 2'b11;
  localparam logic [1:0] PLUS = 2'b10;

  logic [1:0] first;
  logic [1:0] second;

  // PAIR TABLE
  // The pair (0, 0) is never sent.
  always @* begin
    case (bits)
      3'd0: {first, second} = {MINUS, MINUS};
      3'd1: {first, second} = {MINUS, ZERO};
      3'd2: {first, second} = {MINUS, PLUS};
      3'd3: {first, second} = {ZERO, MINUS};
      3'd4: {first, second} = {ZERO, PLUS};
      3'd5: {first, second} = {PLUS, MINUS};
      3'd6: {first, second} = {PLUS, ZERO};
      default: {first, second} = {PLUS, PLUS};
    endcase
  end

  assign up = {second[1], first[1]};
  assign dn = {second[0], first[0]};

endmodule
