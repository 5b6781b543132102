// Unit testbench of the offset bench's search wrapper with ideal slicers.
`timescale 1ps / 1ps
module tb_offset_search;

  logic [7:0]  sense = 8'd0;
  logic [1:0]  control;
  logic [21:0] lines[4];

  offset_search search (
      .sense    (sense),
      .control  (control),
      .lines_uck(lines[0]),
      .lines_lck(lines[1]),
      .lines_ucb(lines[2]),
      .lines_lcb(lines[3])
  );

  // SLICERS
  // Decision 1 when the reference, as input in cal, lies above offset + trim, with 12 mV a coarse
  // unit and 3 mV a fine unit, counted from the unit lines.
  real offset_mv[4] = '{-13.3, 7.2, 21.6, -3.1};

  function automatic real trim_mv(input logic [21:0] unit_lines);
    real total;
    total = 0.0;
    for (int i = 1; i <= 13; i++) total += 12.0 * real'(unit_lines[i]);
    for (int i = 14; i <= 21; i++) total += 3.0 * real'(unit_lines[i]);
    return unit_lines[0] ? -total : total;
  endfunction

  function automatic logic slicer(input int n);
    return 0.0 > offset_mv[n] + trim_mv(lines[n]);
  endfunction

  // CLOCK PERIODS
  // tick and tock after the ckb read strobe, then the ck slicers decide before the ck read
  // strobe, the ckb slicers before the ckb one.
  initial begin
    for (int p = 0; p < 400 && !control[1]; p++) begin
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
    if (!control[1]) $display("FAIL the search did not finish");
    $finish;
  end

endmodule
