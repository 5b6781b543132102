// Driver levels, output resistance and the edges of each symbol, alone and through the slice.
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

  task automatic check_int(string what, int got, int want);
    if (got != want) begin
      $display("FAIL %s: %0d, expected %0d", what, got, want);
      failures++;
    end
  endtask

  // LEVELS THROUGH A ONE-UI RECTANGULAR CHANNEL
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

  // The step that pulse.txt sums to rises from 0 to VDD over the picosecond before the launch, so
  // half a picosecond before it the input is half way between the two levels.
  task automatic levels(int b, int main, int tap, int legs);
    for (int n = 64 * b + 2; n < 64 * b + 64; n++) begin
      real want, was;
      want = level(main, tap, legs, bench.sent(n), bench.sent(n - 1));
      was = level(main, tap, legs, bench.sent(n - 1), bench.sent(n - 2));
      check($sformatf("block %0d symbol %0d", b, n), bench.dut.channel.at(bench.launch_ps(n) + 62.5), want);
      check($sformatf("block %0d edge of symbol %0d", b, n), bench.dut.channel.at(bench.launch_ps(n) - 0.5),
            (was + want) / 2);
    end
  endtask

  task automatic rectangular();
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
  endtask

  // EDGES OF A DRIVER OF ITS OWN
  // Code 7 with tap 3 (11 main, 3 tap and 1 termination slices a half) on legs of 51200 ohm / code:
  // the level is 0.7 V u / 30 with u = 11 (up + 1 - dn) + 3 (1 - up_post + dn_post) + 1 pull-up legs.
  // Each edge is given by its kind and offset without tx_timing.txt (model_ideal) and with it
  // (model_timed), and u after it.
  logic [3:0] seg_en = 11, pt_en = 1;
  logic [1:0] tap_en = 3;
  logic [6:0] zq_pu = 64, zq_pd = 64;
  bit timed;

  driver unit (.seg_en, .tap_en, .pt_en, .zq_pu, .zq_pd);

  task automatic count(string what, int want);
    check_int({what, " edge count"}, unit.edge_count, want);
  endtask

  task automatic expect_edge(string what, int i, int plain_kind, int timed_kind, real plain_ps, real timed_ps, int legs);
    if (i >= unit.edge_count) return;
    check_int($sformatf("%s edge %0d kind", what, i), unit.edge_kind[i], timed ? timed_kind : plain_kind);
    check($sformatf("%s edge %0d offset", what, i), unit.offset_ps(unit.edge_kind[i]), timed ? timed_ps : plain_ps);
    check($sformatf("%s edge %0d level", what, i), unit.edge_level[i], 0.7 * legs / 30);
  endtask

  task automatic edges();
    #1;
    check_int("tx_timing.txt read", unit.timed, timed);
    unit.start();

    // +1 after the middle level: half B alone, code 11
    unit.symbol(1, 4'b1011);
    count("+1", 1);
    expect_edge("+1", 0, 134, 46, 202, 178, 26);

    // -1 after +1: half A falls (code 19), half B rises (code 23) and tap half B falls (code 19);
    // with the table half B comes first. Tap edges take kinds from 144 and the tap columns.
    unit.symbol(2, 4'b0110);
    count("-1", 3);
    if (timed) begin
      expect_edge("-1", 0, 0, 95, 0, 154, 15);
      expect_edge("-1", 1, 0, 77, 0, 159, 4);
      expect_edge("-1", 2, 0, 223, 0, 163, 1);
    end else begin
      expect_edge("-1", 0, 137, 0, 204, 0, 15);
      expect_edge("-1", 1, 139, 0, 204, 0, 4);
      expect_edge("-1", 2, 139, 0, 204, 0, 1);
    end

    // 0 after -1: half A rises (code 31), tap half A falls (code 27), tap half B rises (code 31);
    // with the table the tap halves come first, and the levels between differ
    unit.symbol(3, 4'b1101);
    count("0", 3);
    if (timed) begin
      expect_edge("0", 0, 0, 270, 0, 139, 4);
      expect_edge("0", 1, 0, 252, 0, 176, 7);
      expect_edge("0", 2, 0, 124, 0, 183, 18);
    end else begin
      expect_edge("0", 0, 140, 0, 206, 0, 12);
      expect_edge("0", 1, 140, 0, 206, 0, 15);
      expect_edge("0", 2, 142, 0, 206, 0, 18);
    end

    // 0 after 0: tap half A alone, code 7
    unit.symbol(0, 4'b1111);
    count("0 after 0", 1);
    expect_edge("0 after 0", 0, 129, 173, 200, 136, 15);
    unit.symbol(1, 4'b1111);
    count("no change", 0);

    // Pull-up legs of 1600 ohm move the middle level to VDD / 3 with no rail change: one edge at the
    // phase's latency with half A's falling shape, then none.
    zq_pu = 32;
    #1;
    unit.symbol(2, 4'b1111);
    count("ZQ change", 1);
    expect_edge("ZQ change", 0, 137, 137, 204, 214, 10);
    unit.symbol(3, 4'b1111);
    count("after the ZQ change", 0);

    // A ZQ change with a rail change rides on the rail's edge.
    zq_pu = 64;
    #1;
    unit.symbol(0, 4'b1011);
    count("ZQ change with +1", 1);
    expect_edge("ZQ change with +1", 0, 130, 14, 200, 194, 26);

    // +1, 0, 0: tap half B falls (code 11), then half B rises (code 21) and tap half B rises
    // (code 29), each with unequal bits two and three back
    unit.symbol(1, 4'b1010);
    count("+1 after +1", 1);
    expect_edge("+1 after +1", 0, 135, 191, 202, 179, 23);
    unit.symbol(2, 4'b1110);
    count("0 after +1", 1);
    expect_edge("0 after +1", 0, 139, 87, 204, 158, 12);
    unit.symbol(3, 4'b1111);
    count("0 after 0", 1);
    expect_edge("0 after 0", 0, 142, 262, 206, 143, 15);
  endtask

  // EDGES THROUGH THE SLICE
  // Code 7 without tap in model_timed: +1 from symbol 40, -1 from 48 and 0 from 56, all in phase 0.
  // Each edge is a ramp of the file's length for its shape, timed by the table from its slot.
  task automatic ramp(string what, real at, real was, real next, real length);
    check({what, " before"}, bench.dut.channel.at(at - 0.5), was);
    check({what, " a quarter in"}, bench.dut.channel.at(at + length / 4), was + (next - was) / 4);
    check({what, " half way"}, bench.dut.channel.at(at + length / 2), (was + next) / 2);
    check({what, " after"}, bench.dut.channel.at(at + length + 0.5), next);
  endtask

  task automatic through_slice();
    real high, middle, low;
    high = 0.7 * 29 / 30;
    middle = 0.35;
    low = 0.7 / 30;
    for (int n = 0; n < 4096; n++) bench.symbol[n] = n < 40 ? 0 : n < 48 ? 1 : n < 56 ? -1 : 0;
    bench.swing(7, 0);
    #9000;
    // half B up, code 3: 200 - 6 ps after the slot at 250 + 40 * 125 ps
    ramp("+1, half B up", 5444, middle, high, 24);
    // half A down, code 3, at 121 + 6 ps, then half B down, code 4, at 200 - 8 ps
    ramp("-1, half A down", 6377, high, middle, 16);
    check("-1 between the halves", bench.dut.channel.at(6420), middle);
    ramp("-1, half B down", 6442, middle, low, 32);
    // half A up, code 4, at 121 + 8 ps
    ramp("0, half A up", 7379, low, middle, 8);
  endtask

  initial begin
    string scenario;
    scenario = "levels";
    void'($value$plusargs("scenario=%s", scenario));
    if (scenario == "levels") rectangular();
    else if (scenario == "edges") timed = 0;
    else if (scenario == "edges_timed") timed = 1;
    else if (scenario == "timed") through_slice();
    else $fatal(1, "driver_tb: unknown scenario %s", scenario);
    if (scenario == "edges" || scenario == "edges_timed") edges();

    if (failures > 0) $fatal(1, "driver_tb: %0d failures", failures);
    $display("driver_tb: PASS %s", scenario);
    $finish;
  end

endmodule
