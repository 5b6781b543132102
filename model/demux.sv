// Two flops that split one latch output onto the divided strobe's edges.
`timescale 1ps/1fs
module demux (
  input  logic d,
  input  logic ck2,
  output logic q0 = 0,
  output logic q1 = 0
);

  always @(posedge ck2) q0 <= d;
  always @(negedge ck2) q1 <= d;

endmodule
