// Driver levels and output resistance through an ideal one-UI channel.
`timescale 1ps/1fs
module driver_tb;

  model_bench bench ();

  // every pair of successive symbols appears once in ten
  int pattern [10] = '{1, 1, 0, 0, -1, -1, 1, -1, 0, 1};
  int failures = 0;

  task automatic check(string what, real got, real want);
    if (got - want > 1e-9 || want - got > 1e-9) begin
      $display("FAIL %s: %.9f, expected %.9f", what, got, want);
      failures++;
    end
  endtask

  // pad = VDD/2 + (VDD/2)(M s[n] - T s[n-1]) / legs, M main and T tap legs in all
  function automatic real level(int main, int tap, int legs, int s, int previous);
    return 0.35 + 0.35 * (main * s - tap * previous) / legs;
  endfunction

  // Codes change before block b's first group is taken, and the block is checked once its last
  // symbol is out, which is after the next block has begun, so blocks go two apart.
  task automatic block(int b, int code, int tap, int pu, int pd);
    if (200.0 + 8000.0 * b - 250.0 < $realtime) $fatal(1, "driver_tb: block %0d starts in the past", b);
    #(200.0 + 8000.0 * b - 250.0 - $realtime);
    bench.swing(code, tap);
    bench.zq_pu = 7'(pu);
    bench.zq_pd = 7'(pd);
    #(bench.launch_ps(64 * b + 63) + 300.0 - $realtime);
  endtask

  task automatic levels(int b, int main, int tap, int legs);
    for (int n = 64 * b + 2; n < 64 * b + 64; n++) begin
      real want;
      want = level(main, tap, legs, bench.sent(n), bench.sent(n - 1));
      check($sformatf("block %0d symbol %0d", b, n), bench.dut.channel.at(bench.launch_ps(n) + 62.5), want);
      // a rectangular pulse from the first sample: half height half a picosecond before the launch
      if (n % 4 != 0)
        check($sformatf("block %0d edge of symbol %0d", b, n), bench.dut.channel.at(bench.launch_ps(n) - 0.5), want / 2);
    end
  endtask

  initial begin
    for (int n = 0; n < 4096; n++) bench.symbol[n] = pattern[n % 10];

    block(1, 7, 0, 64, 64);
    levels(1, 28, 0, 30);
    check("code 7 output resistance", bench.dut.driver.level_ohm[15], 800.0 / 30);

    block(3, 7, 3, 64, 64);
    levels(3, 22, 6, 30);
    check("code 7 tap 3 output resistance", bench.dut.driver.level_ohm[15], 800.0 / 30);

    block(5, 8, 0, 64, 64);
    levels(5, 28, 0, 28);
    check("code 8 output resistance", bench.dut.driver.level_ohm[15], 800.0 / 28);

    block(7, 8, 3, 64, 64);
    levels(7, 22, 6, 28);
    check("code 8 tap 3 output resistance", bench.dut.driver.level_ohm[12], 800.0 / 28);

    // tap clipped to code / 2
    block(9, 4, 3, 64, 64);
    levels(9, 12, 4, 30);

    // pull-down legs at half the pull-up conductance
    block(11, 7, 0, 64, 32);
    for (int n = 64 * 11 + 2; n < 64 * 12; n++) begin
      real want;
      want = bench.sent(n) == 1 ? 0.7 * 58.0 / 59 : bench.sent(n) == 0 ? 0.7 * 2.0 / 3 : 0.7 * 2.0 / 31;
      check($sformatf("unequal legs symbol %0d", n), bench.dut.channel.at(bench.launch_ps(n) + 62.5), want);
    end
    check("unequal legs output resistance", bench.dut.driver.level_ohm[15], 1.0 / (15.0 / 800 + 15.0 / 1600));

    if (failures > 0) $fatal(1, "driver_tb: %0d failures", failures);
    $display("driver_tb: PASS");
    $finish;
  end

endmodule
