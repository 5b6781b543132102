// Unit testbench of the offset bench's bisection with ideal slicers.
`timescale 1ps / 1ps
module tb_offset_measure #(
    parameter int BITS = 8,
    parameter int STEP = 1
);

  logic [5:0]  sense = 6'd0;
  logic [31:0] level;

  offset_measure #(
      .BITS(BITS),
      .STEP(STEP)
  ) measure (
      .sense(sense),
      .level(level)
  );

  // SLICERS
  // Decision 1 when the input code lies above the threshold, in input codes.
  real threshold[4] = '{133.3, 90.3, 168.0, 127.6};

  function automatic logic slicer(input int n);
    return real'(level[8*n+:8]) > threshold[n];
  endfunction

  // CLOCK PERIODS
  // The ck slicers decide before the ck read strobe, the ckb slicers before the ckb one.
  initial begin
    for (int p = 0; p < 16; p++) begin
      #40 sense[2] = slicer(0);
      sense[3] = slicer(1);
      #40 sense[0] = 1'b1;
      #50 sense[0] = 1'b0;
      sense[4] = slicer(2);
      sense[5] = slicer(3);
      #60 sense[1] = 1'b1;
      #50 sense[1] = 1'b0;
      #10;
    end
    $finish;
  end

endmodule
