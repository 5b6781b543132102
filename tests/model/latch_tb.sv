// SR latch timing and demux edges, on hand-made strobe edges.
`timescale 1ps/1fs
module latch_tb;

  logic ck = 0, ckb = 0, ck2 = 0;
  logic q, q0, q1;
  int failures = 0;

  sr_latch latch (.ck, .ckb, .q);
  demux demux (.d(q), .ck2, .q0, .q1);

  // ck2 moves on ck rising, one delta later, as the divider's does
  always @(posedge ck) ck2 <= !ck2;

  task automatic expect_bits(string what, logic [2:0] want);
    if ({q, q0, q1} !== want) begin
      $display("FAIL %s: q q0 q1 %b%b%b, expected %b", what, q, q0, q1, want);
      failures++;
    end
  endtask

  task automatic edge_pair(real at_ps, logic decision, real resolve_ps);
    #(at_ps - $realtime);
    ck = 1;
    ckb = 0;
    latch.set(decision, at_ps + resolve_ps);
    #125;
    ck = 0;
    ckb = 1;
  endtask

  initial begin
    // a decision resolved within half a period is on q at the next edge and taken by the demux
    edge_pair(100, 1, 40);
    #1 expect_bits("after the first ckb edge", 3'b100);
    edge_pair(350, 0, 40);
    #1 expect_bits("after the second ckb edge", 3'b001);

    // one that resolves after the next edge is not seen there, and reaches the demux an edge later
    edge_pair(600, 1, 150);
    #1 expect_bits("ckb edge before a slow decision resolves", 3'b001);
    edge_pair(850, 0, 40);
    #1 expect_bits("ckb edge after the slow decision", 3'b001);
    edge_pair(1100, 1, 40);
    #1 expect_bits("ckb edge after a fast one", 3'b101);

    if (failures > 0) $fatal(1, "latch_tb: %0d failures", failures);
    $display("latch_tb: PASS");
    $finish;
  end

endmodule
