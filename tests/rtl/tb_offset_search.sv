// Unit testbench of the offset bench's search wrapper with ideal slicers.
`timescale 1ps / 1ps
module tb_offset_search;

  logic [7:0]  sense = 8'd0;
  logic [25:0] drive;

  offset_search search (
      .sense(sense),
      .drive(drive)
  );

  // SLICERS
  // Decision 1 when the reference, as input in cal, lies above offset + 4 mV * trim.
  real offset_mv[4] = '{-13.3, 7.2, 21.6, -3.1};

  function automatic int signed_trim(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic logic slicer(input int n);
    return 0.0 > offset_mv[n] + 4.0 * signed_trim(drive[6*n+1 +: 6]);
  endfunction

  // CLOCK PERIODS
  // tick and tock after the ckb read strobe, then the ck slicers decide before the ck read
  // strobe, the ckb slicers before the ckb one.
  initial begin
    for (int p = 0; p < 400 && !drive[25]; p++) begin
      #20 sense[6] = 1'b1;
      #20 sense[7] = 1'b1;
      sense[2] = slicer(0);
      sense[3] = slicer(1);
      #40 sense[0] = 1'b1;
      #30 sense[6] = 1'b0;
      #20 sense[0] = 1'b0;
      sense[4] = slicer(2);
      sense[5] = slicer(3);
      #20 sense[7] = 1'b0;
      #20 sense[1] = 1'b1;
      #50 sense[1] = 1'b0;
      #50;
    end
    if (!drive[25]) $display("FAIL the search did not finish");
    $finish;
  end

endmodule
