// Threshold ladders as measured volts per code.
`timescale 1ps/1fs
module reference_ladder (
  input  logic [6:0] code_h,
  input  logic [6:0] code_l,
  output real        vrefh,
  output real        vrefl
);
  import model_files::*;

  real volts [];              // per code: vrefh, vrefl
  bit loaded = 0;

  initial begin
    read_codes("ladder.txt", 128, 3, volts);
    loaded = 1;
  end

  always @(code_h, code_l, loaded)
    if (loaded) begin
      bit [6:0] high, low;
      high = code_h;
      low = code_l;
      vrefh = volts[2 * high];
      vrefl = volts[2 * low + 1];
    end

endmodule
