// NOR latch that holds a slicer decision through precharge.
`timescale 1ps/1fs
module sr_latch (
  input  logic ck,
  input  logic ckb,
  output logic q = 0
);
  bit held = 0;               // decision before the latest
  bit latest = 0;
  real ready_ps = 0;          // when latest reaches q

  function automatic void set(bit decision, real at_ps);
    if ($realtime >= ready_ps) held = latest;
    latest = decision;
    ready_ps = at_ps;
  endfunction

  // The demuxes sample only at strobe edges, so q is brought up to date there and nowhere else.
  always @(posedge ck or posedge ckb) q = $realtime >= ready_ps ? latest : held;

endmodule
