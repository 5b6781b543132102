// Main, post-cursor and termination segment enables from the swing code and tap.
module swing_decoder (
    input  logic [3:0] swing_code,  // 1..8
    input  logic [1:0] tap,         // post-cursor slices per half before clipping
    output logic [3:0] seg_en,      // TX_400, TX_200, TX_100, TX_50
    output logic [1:0] tap_en,      // FFE_400, FFE_200
    output logic [3:0] pt_en        // PT_800, PT_400, PT_200, PT_100
);

  logic [3:0] code;
  logic [1:0] tap_limit;
  logic [1:0] tap_used;

  // CODE RANGE
  // Codes outside 1..8 drive as the nearest legal code.
  always @* begin
    if (swing_code == 4'd0) code = 4'd1;
    else if (swing_code > 4'd8) code = 4'd8;
    else code = swing_code;
  end

  // TAP CLIP
  // floor(k/2) for codes 1..7, and 3 for code 8
  assign tap_limit = (code == 4'd8) ? 2'd3 : code[2:1];
  assign tap_used  = (tap > tap_limit) ? tap_limit : tap;

  // SLICE COUNTS
  always @* begin
    if (code == 4'd8) begin
      seg_en = 4'd14 - {2'b00, tap_used};
      pt_en  = 4'd0;
    end else begin
      seg_en = {code[2:0], 1'b0} - {2'b00, tap_used};
      pt_en  = 4'd15 - {code[2:0], 1'b0};
    end
  end

  assign tap_en = tap_used;

endmodule
