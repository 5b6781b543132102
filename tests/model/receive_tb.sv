// Divider reset, receive order and the slip knob on an ideal channel.
`timescale 1ps/1fs
module receive_tb;

  model_bench bench ();

  // At delay code 32 ck rises at c_j = 622.5 ps + j * 250 ps and ckb 125 ps later. Symbols start
  // at 450 ps + n * 125 ps, so the ck slicers take symbol 2j + 1 and the ckb slicers symbol 2j + 2.
  // A demux flop takes its latch at its own edge, so at ck2_i rising on c_j the eight outputs hold
  // symbols 2j - 4 (ucb0), 2j - 3 (uck0), 2j - 2 (ucb1) and 2j - 1 (uck1). ucb0 moves on that same
  // edge, and at ck2_i falling on c_k it holds symbol 2k - 2.
  localparam real FIRST_PS = 622.5;

  int failures = 0, even = 0, odd = 0, groups = 0, misordered = 0;
  real quiet_until = 0;       // captures before this follow a reset or a delay change
  bit slip;

  task automatic fail(string what);
    $display("FAIL %s", what);
    failures++;
  endtask

  function automatic int prbs7(int count);
    bit [6:0] state = 7'h7F;
    for (int j = 0; j < count; j += 2) begin
      int value = 0, pair;
      for (int b = 0; b < 3; b++) begin
        bit next = state[6] ^ state[5];
        value = 2 * value + next;
        state = {state[5:0], next};
      end
      pair = value < 4 ? value : value + 1;
      bench.symbol[j] = pair / 3 - 1;
      bench.symbol[j + 1] = pair % 3 - 1;
    end
    return count;
  endfunction

  always @(posedge bench.ck2_i) begin
    real at;
    int j;
    at = $realtime;
    j = $rtoi((at - FIRST_PS) / 250.0 + 0.5);
    if (at > quiet_until && at - FIRST_PS - 250.0 * j < 5 && FIRST_PS + 250.0 * j - at < 5) begin
      if (j % 2 == 1) odd++;
      else even++;
      groups++;
      if (bench.decide(bench.q_ucb0, bench.q_lcb0) != bench.sent(2 * j - 4)
          || bench.decide(bench.q_uck0, bench.q_lck0) != bench.sent(2 * j - 3)
          || bench.decide(bench.q_ucb1, bench.q_lcb1) != bench.sent(2 * j - 2)
          || bench.decide(bench.q_uck1, bench.q_lck1) != bench.sent(2 * j - 1))
        fail($sformatf("group at ck2_i rising %.1f ps", at));
      // in the order (uck0, ucb1, uck1, ucb0) the last symbol would be the oldest
      if (bench.decide(bench.q_ucb0, bench.q_lcb0) != bench.sent(2 * j)) misordered++;
    end
  end

  always @(negedge bench.ck2_i) begin
    real at;
    int k;
    at = $realtime;
    k = $rtoi((at - FIRST_PS) / 250.0 + 0.5);
    if (at > quiet_until && at - FIRST_PS - 250.0 * k < 5 && FIRST_PS + 250.0 * k - at < 5
        && bench.decide(bench.q_ucb0, bench.q_lcb0) != bench.sent(2 * k - 2))
      fail($sformatf("ucb0 at ck2_i falling %.1f ps", at));
  end

  initial begin
    real rise_ps;
    void'(prbs7(4096));
    slip = $test$plusargs("slip_on_delay");
    bench.swing(7, 0);
    bench.dly = 32;
    bench.code_h = 75;          // 0.514 V
    bench.code_l = 53;          // 0.185 V

    // RELEASE WHILE CK IS LOW
    // ck2_i rises on the next ck rising edge and ck2_q on the ckb edge after it.
    quiet_until = 3000;
    #1600 bench.div_reset = 0;
    @(posedge bench.ck2_i) rise_ps = $realtime;
    if (rise_ps != FIRST_PS + 4 * 250.0) fail($sformatf("ck2_i rose at %.3f ps after a release while ck is low", rise_ps));
    @(posedge bench.ck2_q) rise_ps = $realtime;
    if (rise_ps != FIRST_PS + 4 * 250.0 + 125.0) fail($sformatf("ck2_q rose at %.3f ps", rise_ps));

    // DELAY CHANGE
    // One fine step later. With +slip_on_delay the divider misses one ck pulse, so ck2_i then rises
    // on odd ck edges.
    #(30000 - $realtime);
    if (odd != 0 || even < 50) fail($sformatf("%0d odd and %0d even groups before the delay change", odd, even));
    bench.dly = 33;
    quiet_until = 32000;

    // RESET WHILE CK IS HIGH
    // The master latch is open while ck is high, so ck2_i falls at once, and after a release in
    // the same phase it rises at once.
    #(FIRST_PS + 240 * 250.0 + 50 - $realtime);
    if (!slip && bench.ck2_i !== 1) fail("ck2_i low on an even ck high phase");
    if (slip && bench.ck2_i !== 0) fail("ck2_i high on an even ck high phase after a slip");
    bench.div_reset = 1;
    #1 if (bench.ck2_i !== 0) fail("ck2_i still high 1 ps after reset while ck is high");
    #(FIRST_PS + 250 * 250.0 + 50 - $realtime);
    if (bench.ck2_i !== 0 || bench.ck2_q !== 0) fail("divider outputs not held low in reset");
    if (slip ? odd < 50 : odd != 0) fail($sformatf("%0d odd groups after the delay change", odd));
    odd = 0;
    even = 0;
    bench.div_reset = 0;
    #1 if (bench.ck2_i !== 1) fail("ck2_i low 1 ps after a release while ck is high");
    quiet_until = $realtime + 1500;

    #(100000 - $realtime);
    if (odd != 0 || even < 50) fail($sformatf("%0d odd and %0d even groups after the second release", odd, even));
    if (misordered < groups / 4) fail($sformatf("only %0d of %0d groups tell the two orders apart", misordered, groups));

    if (failures > 0) $fatal(1, "receive_tb: %0d failures", failures);
    $display("receive_tb: PASS, %0d groups of four symbols", groups);
    $finish;
  end

endmodule
