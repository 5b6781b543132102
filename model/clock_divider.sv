// Master-slave divide by two with quadrature outputs and a reset.
`timescale 1ps/1fs
module clock_divider (
  input  logic ck,
  input  logic ckb,
  input  logic reset,
  input  logic slip,        // fault knob: while high, ck edges are not seen
  output logic ck2_i = 0,
  output logic ck2_q = 0
);

  // MASTER, OPEN WHILE CK HIGH
  // The master is a latch, so a reset edge while ck is high takes effect at once.
  always @(posedge ck or reset)
    if (ck && !slip) ck2_i <= !ck2_q && !reset;

  // SLAVE, OPEN WHILE CK LOW
  always @(posedge ckb)
    if (!slip) ck2_q <= ck2_i;

endmodule
