// Strobe delay table, coarse-move rule and slicer sampling instants on an ideal channel.
`timescale 1ps/1fs
module strobe_tb;

  model_bench bench ();

  // The table is t_ck = 400 ps + (code - 64) * 15.625 ps / 8 and t_ckb = t_ck + 125 ps, so eight
  // coarse taps span half a strobe period. Symbols alternate +1 (even) and -1 (odd) and start at
  // 450 ps + n * 125 ps. The upper slicer samples 20 ps after ck, the lower one 30 ps after.
  int failures = 0;
  real rise_ps = 0, fall_ps = 0;

  always @(posedge bench.dut.ck) rise_ps = $realtime;
  always @(posedge bench.dut.ckb) fall_ps = $realtime;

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
    // The line's Gray register takes the new tap at the next ckb rising edge and the tree at the
    // one after, and the ck edge after that comes 265.6 ps after the last one of the old tap.
    #(20000 - $realtime);
    bench.dly = 72;
    @(posedge bench.dut.ckb);
    @(posedge bench.dut.ckb);
    last_rise = rise_ps;
    @(posedge bench.dut.ck);
    expect_near("ck period across one tap", $realtime - last_rise, 250.0 + 15.625);
    #1000 expect_code("one tap up", 72);

    // HALF A PERIOD
    // Eight taps apart the two low phases never meet, so the line stays on its tap in both directions.
    bench.dly = 8;
    #2000 expect_code("eight taps down", 72);
    bench.dly = 64;
    #2000 expect_code("one tap down", 64);
    bench.dly = 127;
    #2000 expect_code("seven taps and seven fine steps up", 71);

    // FOUR AND FIVE TAPS
    // 62.5 ps apart the low phases share 62.5 ps, more than the 60 ps needed; 78.1 ps apart only 46.9 ps.
    bench.dly = 96;
    #2000 expect_code("four taps up", 96);
    bench.dly = 56;
    #2000 expect_code("five taps down", 96);

    // a fine move goes through while its coarse move is refused
    bench.dly = 53;
    #2000 expect_code("fine part of a refused move", 101);

    if (failures > 0) $fatal(1, "strobe_tb: %0d failures", failures);
    $display("strobe_tb: PASS");
    $finish;
  end

endmodule
