// Unit testbench of the swing decoder against the slice counts of every code and tap.
`timescale 1ps / 1fs
module tb_swing_decoder;

  logic [3:0] swing_code;
  logic [1:0] tap;
  logic [3:0] seg_en;
  logic [1:0] tap_en;
  logic [3:0] pt_en;
  int         failures = 0;

  swing_decoder decoder (
      .swing_code(swing_code),
      .tap       (tap),
      .seg_en    (seg_en),
      .tap_en    (tap_en),
      .pt_en     (pt_en)
  );

  initial begin
    for (int code = 1; code <= 8; code++) begin
      for (int t = 0; t < 4; t++) begin
        int used, main, termination, legs;
        swing_code = 4'(code);
        tap = 2'(t);
        #10;
        // slice counts from the segment weights 1, 2, 4, 8
        used = (code == 8) ? ((t > 3) ? 3 : t) : ((t > code / 2) ? code / 2 : t);
        main = (code == 8) ? 14 - used : 2 * code - used;
        termination = (code == 8) ? 0 : 15 - 2 * code;
        legs = 2 * (seg_en + tap_en) + 2 * pt_en;
        if (seg_en != 4'(main) || tap_en != 2'(used) || pt_en != 4'(termination)) begin
          $display("FAIL code %0d tap %0d: seg %0d tap %0d pt %0d", code, t, seg_en, tap_en, pt_en);
          failures++;
        end
        if (code < 8 && legs != 30) begin
          $display("FAIL code %0d tap %0d: %0d legs in parallel", code, t, legs);
          failures++;
        end
      end
    end

    // out-of-range codes drive as the nearest legal code
    swing_code = 4'd0;
    tap = 2'd3;
    #10;
    if (seg_en != 4'd2 || pt_en != 4'd13) begin
      $display("FAIL code 0 is not driven as code 1");
      failures++;
    end
    swing_code = 4'd12;
    #10;
    if (seg_en != 4'd11 || pt_en != 4'd0) begin
      $display("FAIL code 12 is not driven as code 8");
      failures++;
    end

    if (failures == 0) $display("PASS tb_swing_decoder");
    $finish;
  end

endmodule
