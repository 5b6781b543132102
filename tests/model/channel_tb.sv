// Aggressor patterns, the cursor cache, the victim's steps and the channel's fault knobs.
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
            direct += bench.dut.channel.aggressor[a][j % 254] * bench.dut.channel.response(a, view, t - 312.5 - 125 * j);
        near($sformatf("aggressors view %0d at %.2f ps", view, t), bench.dut.channel.aggressors(t, view), direct, 1e-12);
      end
    end
  endtask

  // PULSE FILE
  real pulse_dt;
  real pulse [];

  task automatic read_pulse();
    int fd, n;
    fd = $fopen({model_files::folder(), "/pulse.txt"}, "r");
    void'($fscanf(fd, "%f %d", pulse_dt, n));
    pulse = new[n];
    foreach (pulse[i]) begin
      real x;
      void'($fscanf(fd, "%f", x));
      pulse[i] = x;
    end
    $fclose(fd);
  endtask

  // linear between samples, and from zero one sample before the first and after the last
  function automatic real pulse_at(real age);
    real x = age / pulse_dt;
    int i;
    if (x <= -1 || x >= pulse.size()) return 0;
    i = $rtoi($floor(x));
    return (i < 0 ? 0 : pulse[i]) + (x - i) * ((i + 1 < pulse.size() ? pulse[i + 1] : 0) - (i < 0 ? 0 : pulse[i]));
  endfunction

  // STEP FALLBACK
  // Without steps.txt every shape is the step that pulse.txt sums to. With regular slots the input
  // is then each symbol's level times the pulse from its launch, as a pulse model has it, up to the
  // pulse's tail at the end of the step (under 6 uV in model_link).
  task automatic fallback();
    read_pulse();
    #20000;
    for (int k = 0; k < 400; k++) begin
      real t, direct;
      t = 15000 + 4.37 * k;
      direct = 0;
      for (int n = $rtoi((t - 250) / 125); n >= -40 && t - bench.launch_ps(n) < pulse.size() * pulse_dt; n--) begin
        int s, previous;
        s = bench.sent(n);
        previous = bench.sent(n - 1);
        direct += bench.dut.driver.volts(s >= 0, s <= 0, previous >= 0, previous <= 0) / 0.7
                  * pulse_at(t - bench.launch_ps(n));
      end
      near($sformatf("victim at %.2f ps", t), bench.dut.channel.at(t), direct, 1e-5);
    end
  endtask

  // PULSE SCALE KNOB
  // Cursors from one UI after the peak are scaled by the knob's value, and those before the peak
  // not; every shape is the step that the scaled pulse sums to.
  task automatic scaled(real scale);
    int peak;
    #1;
    read_pulse();
    peak = 0;
    foreach (pulse[i]) if (pulse[i] > pulse[peak]) peak = i;
    for (int i = 0; i < pulse.size(); i += 7) begin
      real factor, age;
      factor = i <= peak ? 1 : i * pulse_dt >= peak * pulse_dt + 125 ? scale : 1 + (scale - 1) * (i - peak) * pulse_dt / 125;
      age = i * pulse_dt;
      for (int s = 0; s < 4; s++)
        near($sformatf("scaled pulse of shape %0d at %.0f ps", s, age),
             bench.dut.channel.step_at(s, 0, age) - bench.dut.channel.step_at(s, 0, age - 125), pulse[i] * factor, 1e-12);
    end
  endtask

  // EDGES OUT OF TIME ORDER
  // A channel of its own takes an edge 400 ps after its slot and then one of the next symbol at its
  // slot, 275 ps earlier. In model_timed half A's shapes are ramps of 8 ps (up) and 16 ps (down).
  channel unit ();

  function automatic real ramp(real age, real length);
    return age <= 0 ? 0 : age >= length ? 1 : age / length;
  endfunction

  task automatic out_of_order();
    #1;
    unit.start(0.35);
    unit.symbol(1000);
    unit.launch(128, 400, 0.7);
    unit.symbol(1125);
    unit.launch(133, 0, 0.35);
    for (int k = 0; k < 200; k++) begin
      real t;
      t = 1000 + 3.7 * k;
      near($sformatf("out of order at %.1f ps", t), unit.at(t),
           0.35 + 0.35 * ramp(t - 1400, 8) - 0.35 * ramp(t - 1125, 16), 1e-9);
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
    else if (scenario == "fallback") fallback();
    else if (scenario == "order") out_of_order();
    else $fatal(1, "channel_tb: unknown scenario %s", scenario);

    if (failures > 0) $fatal(1, "channel_tb: %0d failures", failures);
    $display("channel_tb: PASS %s", scenario);
    $finish;
  end

endmodule
