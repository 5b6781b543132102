// Aggressor patterns, the cursor cache and the channel's fault knobs.
`timescale 1ps/1fs
module channel_tb;

  model_bench bench ();

  int failures = 0;

  task automatic near(string what, real got, real want, real tolerance);
    if (got - want > tolerance || want - got > tolerance) begin
      $display("FAIL %s: %.12f, expected %.12f", what, got, want);
      failures++;
    end
  endtask

  // AGGRESSOR PATTERNS
  // Aggressor 1 reaches the victim as a one-UI rectangle of VDD, aggressor 2 as one of VDD / 10,
  // so the middle of aggressor symbol j reads 0.35 V (s1 + 1) + 0.035 V (s2 + 1).
  task automatic patterns();
    string first = "", second = "";
    #2000;
    near("both aggressors at the middle level before symbol 0", bench.dut.channel.at(250), 0.385, 1e-12);
    for (int j = 0; j < 300; j++) begin
      real v;
      int a, b;
      if (312.5 + 125 * j + 1000 > $realtime) #(312.5 + 125 * j + 1000 - $realtime);
      v = bench.dut.channel.at(312.5 + 125 * j + 62.5);
      a = $rtoi(v / 0.35 + 0.1);
      b = $rtoi((v - 0.35 * a) / 0.035 + 0.5);
      near($sformatf("aggressor symbol %0d", j), v, 0.35 * a + 0.035 * b, 1e-12);
      first = {first, $sformatf("%0d", a)};
      second = {second, $sformatf("%0d", b)};
    end
    $display("aggressor1 = %s", first);
    $display("aggressor2 = %s", second);
  endtask

  // CURSOR CACHE
  // The cached sums must equal the direct ones at the slicers' instants and between them.
  task automatic cache();
    #20000;
    for (int k = 0; k < 400; k++) begin
      real t, direct;
      t = $realtime + 20 + 1.37 * k;
      for (int view = 0; view < 3; view++) begin
        near($sformatf("victim view %0d at %.2f ps", view, t),
             bench.dut.channel.victim_cached(t, view), bench.dut.channel.victim(t, view), 1e-12);
        direct = 0;
        for (int a = 0; a < 2; a++)
          for (int j = $rtoi((t - 312.5) / 125) + 1; j >= 0 && j > (t - 312.5) / 125 - 40; j--)
            direct += bench.dut.channel.aggressor[a][j % 254] * bench.dut.channel.response(1 + a, view, t - 312.5 - 125 * j);
        near($sformatf("aggressors view %0d at %.2f ps", view, t), bench.dut.channel.aggressors(t, view), direct, 1e-12);
      end
    end
  endtask

  // PULSE SCALE KNOB
  // Cursors from one UI after the peak are scaled by the knob's value, and those before the peak not.
  task automatic scaled(real scale);
    int fd, n, peak;
    real dt, sample [];
    #1;
    fd = $fopen({model_files::folder(), "/pulse.txt"}, "r");
    void'($fscanf(fd, "%f %d", dt, n));
    sample = new[n];
    peak = 0;
    for (int i = 0; i < n; i++) begin
      real x;
      void'($fscanf(fd, "%f", x));
      sample[i] = x;
      if (x > sample[peak]) peak = i;
    end
    $fclose(fd);
    for (int i = 0; i < n; i += 7) begin
      real factor;
      factor = i <= peak ? 1 : i * dt >= peak * dt + 125 ? scale : 1 + (scale - 1) * (i - peak) * dt / 125;
      near($sformatf("scaled pulse at %.0f ps", i * dt), bench.dut.channel.response(0, 0, i * dt), sample[i] * factor, 1e-12);
    end
  endtask

  initial begin
    string scenario;
    scenario = "patterns";
    void'($value$plusargs("scenario=%s", scenario));
    for (int n = 0; n < 4096; n++) bench.symbol[n] = (n * 7 + n / 5) % 3 - 1;
    bench.swing(7, 3);
    if (scenario == "patterns") patterns();
    else if (scenario == "quiet") begin
      #20000;
      for (int k = 0; k < 100; k++) near("no aggressors", bench.dut.channel.at(10000 + 37 * k), 0, 0);
    end
    else if (scenario == "cache") cache();
    else if (scenario == "scaled") scaled(2.0);
    else $fatal(1, "channel_tb: unknown scenario %s", scenario);

    if (failures > 0) $fatal(1, "channel_tb: %0d failures", failures);
    $display("channel_tb: PASS %s", scenario);
    $finish;
  end

endmodule
