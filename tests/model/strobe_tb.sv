// Strobe delay table, coarse stepping, reset and slicer sampling instants on an ideal channel.
`timescale 1ps/1fs
module strobe_tb;

  model_bench bench ();

  // The table is t_ck = 400 ps + (code - 64) * 15.625 ps / 8 and t_ckb = t_ck + 125 ps, so eight
  // coarse taps span half a strobe period. Symbols alternate +1 (even) and -1 (odd) and start at
  // 450 ps + n * 125 ps. The upper slicer samples 20 ps after ck, the lower one 30 ps after.
  int failures = 0;
  real rise_ps = 0, fall_ps = 0, shortest_ps = 1e9;
  int moves = 0;
  bit [6:0] seen = 64;

  always @(posedge bench.dut.ck) begin
    if (rise_ps > 0 && $realtime - rise_ps < shortest_ps) shortest_ps = $realtime - rise_ps;
    rise_ps = $realtime;
  end
  always @(posedge bench.dut.ckb) fall_ps = $realtime;

  // moves of the code in effect
  always @(bench.dut.strobe.code) begin
    moves++;
    seen = bench.dut.strobe.code;
  end

  function automatic real delay(int code);
    return 400.0 + (code - 64) * 15.625 / 8;
  endfunction

  task automatic expect_near(string what, real got, real want);
    // edges fall on the 1 fs time grid
    if (got - want > 1e-3 || want - got > 1e-3) begin
      $display("FAIL %s: %.6f ps, expected %.6f ps", what, got, want);
      failures++;
    end
  endtask

  // the latest edges lie one wck edge (285 ps + j * 250 ps) plus the table's delay after it
  task automatic expect_code(string what, int code);
    real phase;
    if (bench.dut.strobe.code != code) begin
      $display("FAIL %s: code in effect %0d, expected %0d", what, bench.dut.strobe.code, code);
      failures++;
    end
    phase = rise_ps - 285.0 - delay(code);
    expect_near({what, ", ck"}, phase - 250.0 * $rtoi(phase / 250.0 + 0.5), 0);
    phase = fall_ps - 285.0 - delay(code) - 125.0;
    expect_near({what, ", ckb"}, phase - 250.0 * $rtoi(phase / 250.0 + 0.5), 0);
  endtask

  // from one code to another one tap at a time, each tap held two periods
  task automatic walk(int from, int to);
    int taps = (to > from ? to - from : from - to) / 8;
    int last = from;
    real moved_ps = $realtime;
    moves = 0;
    shortest_ps = 1e9;
    while (bench.dut.strobe.code != to && $realtime - moved_ps < 2000) begin
      @(bench.dut.strobe.code);
      if (int'(bench.dut.strobe.code) != last + (to > from ? 8 : -8)) begin
        $display("FAIL walk from %0d to %0d: code %0d after %0d", from, to, bench.dut.strobe.code, last);
        failures++;
      end
      if (last != from && ($realtime - moved_ps < 450 || $realtime - moved_ps > 550)) begin
        $display("FAIL walk from %0d to %0d: %0d held %.1f ps", from, to, last, $realtime - moved_ps);
        failures++;
      end
      last = bench.dut.strobe.code;
      moved_ps = $realtime;
    end
    if (moves != taps) begin
      $display("FAIL walk from %0d to %0d: %0d moves", from, to, moves);
      failures++;
    end
    if (shortest_ps < 250.0 - 15.625 - 1e-3) begin
      $display("FAIL walk from %0d to %0d: a ck period of %.3f ps", from, to, shortest_ps);
      failures++;
    end
    #600 expect_code({"walk to ", $sformatf("%0d", to)}, to);
  endtask

  task automatic expect_bits(int code, logic uck, logic lck, logic ucb, logic lcb);
    bench.dly = 7'(code);
    #3000;
    if ({bench.q_uck0, bench.q_uck1, bench.q_lck0, bench.q_lck1, bench.q_ucb0, bench.q_ucb1, bench.q_lcb0, bench.q_lcb1}
        !== {uck, uck, lck, lck, ucb, ucb, lcb, lcb}) begin
      $display("FAIL code %0d: uck %b%b lck %b%b ucb %b%b lcb %b%b, expected %b %b %b %b", code,
               bench.q_uck0, bench.q_uck1, bench.q_lck0, bench.q_lck1, bench.q_ucb0, bench.q_ucb1,
               bench.q_lcb0, bench.q_lcb1, uck, lck, ucb, lcb);
      failures++;
    end
  endtask

  initial begin
    real last_rise;
    int falls;
    for (int n = 0; n < 4096; n++) bench.symbol[n] = n % 2 ? -1 : 1;
    bench.swing(7, 0);
    bench.code_h = 0;          // 0.35 V
    bench.code_l = 127;        // 0.348 V

    // FIRST EDGES AT CODE 64
    @(posedge bench.dut.ck);
    expect_near("first ck rising", $realtime, 285.0 + 400.0);
    @(posedge bench.dut.ckb);
    expect_near("first ckb rising", $realtime, 285.0 + 525.0);
    #(1500 - $realtime) bench.div_reset = 0;

    // SAMPLING INSTANTS
    // code 64: uck 5 ps and lck 15 ps into an even symbol; code 59 moves both 9.8 ps earlier
    // and code 54 another 9.8 ps
    #(3500 - $realtime);
    expect_bits(64, 1, 1, 0, 0);
    expect_bits(59, 0, 1, 1, 0);
    expect_bits(54, 0, 0, 1, 1);
    expect_bits(64, 1, 1, 0, 0);

    // ONE COARSE TAP
    // The Gray register takes the new tap on the next tick that steps, the coarse register moves on
    // the tick that steps after that, and the tree takes it at the next ckb rising edge. The ck edge
    // after that comes 265.6 ps after the last one of the old tap.
    #(20000 - $realtime);
    bench.dly = 72;
    falls = 0;
    while (bench.dut.strobe.code == 64 && falls < 8) begin
      @(posedge bench.dut.ckb);
      falls++;
    end
    if (falls < 3 || falls > 5) begin
      $display("FAIL one tap up: the tree moved on ckb rising edge %0d after the write", falls);
      failures++;
    end
    last_rise = rise_ps;
    @(posedge bench.dut.ck);
    expect_near("ck period across one tap", $realtime - last_rise, 250.0 + 15.625);
    #1000 expect_code("one tap up", 72);

    // A WALK DOWN AND UP
    // Eight taps down the line steps one tap every second period, so no period is shorter than one
    // tap less than the strobe's, and it holds every tap on the way.
    bench.dly = 8;
    walk(72, 8);
    bench.dly = 120;
    walk(8, 120);

    // RESET
    // During reset the coarse register takes the target whole, and the tree follows at once.
    bench.div_reset = 1;
    bench.dly = 40;
    moves = 0;
    #1500 expect_code("loaded during reset", 40);
    if (moves != 1) begin
      $display("FAIL loaded during reset: %0d moves from 120 to 40", moves);
      failures++;
    end
    bench.div_reset = 0;
    #1000 bench.dly = 48;
    #1500 expect_code("one tap after the release", 48);

    if (failures > 0) $fatal(1, "strobe_tb: %0d failures", failures);
    $display("strobe_tb: PASS");
    $finish;
  end

endmodule
