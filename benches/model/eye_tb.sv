// Slicer-input waveform of the model for a given symbol stream, with the lane's bench timing.
`timescale 1ps/1fs
module eye_tb;

  localparam int LIMIT = 65536;

  logic ck0 = 0, ck90 = 0, ck180 = 0, ck270 = 0, wck = 0, clk_word = 0;
  logic [3:0] d_up = 4'b1111, d_dn = 4'b1111, d_up_post = 4'b1111, d_dn_post = 4'b1111;
  logic [3:0] seg_en = 0, pt_en = 0;
  logic [1:0] tap_en = 0;
  logic [6:0] zq_pu = 64, zq_pd = 64, code_h = 64, code_l = 64;
  logic div_reset = 1;
  logic zq_cmp, ck2_i, ck2_q;
  logic q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1;

  slice_model dut (
    .ck0_in(ck0), .ck90_in(ck90), .ck180_in(ck180), .ck270_in(ck270), .wck,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en, .zq_pu, .zq_pd,
    .zq_step(1'b0), .zq_swap(1'b0), .zq_clk(clk_word), .zq_cmp, .dly(7'd64), .code_h, .code_l,
    .trim_uck(22'd0), .trim_lck(22'd0), .trim_ucb(22'd0), .trim_lcb(22'd0), .cal(1'b0), .div_reset,
    .q_uck0, .q_uck1, .q_lck0, .q_lck1, .q_ucb0, .q_ucb1, .q_lcb0, .q_lcb1, .ck2_i, .ck2_q);

  // STIMULUS FILE
  int symbol [LIMIT];
  int count;

  function automatic int field(int fd, string path, string name);
    string found;
    int value;
    if ($fscanf(fd, "%s %d", found, value) != 2 || found != name)
      $fatal(1, "eye_tb: %s must give '%s N' here", path, name);
    return value;
  endfunction

  initial begin
    string path;
    int fd, swing, tap, main, term, s;
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "eye_tb: give +stimulus=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "eye_tb: cannot open %s", path);
    swing = field(fd, path, "swing_code");
    tap = field(fd, path, "tap");
    zq_pu = 7'(field(fd, path, "zq_pu"));
    zq_pd = 7'(field(fd, path, "zq_pd"));
    code_h = 7'(field(fd, path, "code_h"));
    code_l = 7'(field(fd, path, "code_l"));
    count = field(fd, path, "symbols");
    if (swing < 1 || swing > 8 || tap < 0 || tap > 3)
      $fatal(1, "eye_tb: swing code %0d or tap %0d out of range", swing, tap);
    if (count < 4 || count > LIMIT) $fatal(1, "eye_tb: %0d symbols", count);
    for (int n = 0; n < count; n++) begin
      if ($fscanf(fd, "%d", s) != 1 || s < -1 || s > 1)
        $fatal(1, "eye_tb: symbol %0d of %s is not -1, 0 or 1", n, path);
      symbol[n] = s;
    end
    if ($fscanf(fd, "%d", s) == 1) $fatal(1, "eye_tb: %s holds more than %0d symbols", path, count);
    $fclose(fd);

    // swing decoder
    if (swing == 8) begin
      if (tap > 3) tap = 3;
      main = 14 - tap;
      term = 0;
    end else begin
      if (tap > swing / 2) tap = swing / 2;
      main = 2 * swing - tap;
      term = 15 - 2 * swing;
    end
    seg_en = 4'(main);
    tap_en = 2'(tap);
    pt_en = 4'(term);
  end

  // BENCH CLOCKS AND STROBE
  // The word clock rises with every fourth ck0 rising edge.
  initial begin
    int m;
    m = 0;
    #200;
    forever begin
      ck0 = 1; ck180 = 0;
      if (m % 4 == 0) clk_word = 1;
      if (m % 4 == 2) clk_word = 0;
      m++;
      #125;
      ck90 = 1; ck270 = 0; #125;
      ck180 = 1; ck0 = 0; #125;
      ck270 = 1; ck90 = 0; #125;
    end
  end

  // The strobe table counts from the 50% point of the lane's strobe source, whose ramp starts at
  // 285 ps and lasts 25 ps.
  initial begin
    #297.5;
    forever begin
      wck = 1; #125;
      wck = 0; #125;
    end
  end

  initial #1500 div_reset = 0;

  // SERIALISER INPUTS
  // Group m follows the ck0 rising edge at 200 ps + m*500 ps. After the last symbol each
  // serialiser input holds its last value, as the lane's sources do.
  int group = 0;

  function automatic int sent(int n);
    if (n < 0) return 0;
    while (n >= count) n -= 4;
    return symbol[n];
  endfunction

  always @(posedge ck0) begin
    for (int k = 0; k < 4; k++) begin
      int n;
      n = 4 * group + k;
      d_up[k] <= sent(n) >= 0;
      d_dn[k] <= sent(n) <= 0;
      d_up_post[k] <= sent(n - 1) >= 0;
      d_dn_post[k] <= sent(n - 1) <= 0;
    end
    group++;
  end

  // WAVEFORM
  // A point is written once every symbol that reaches it has been launched.
  // verilator lint_off ZERODLY
  initial begin
    string path;
    real from_ps, to_ps, t;
    int fd;
    if (!$value$plusargs("wave=%s", path)) $fatal(1, "eye_tb: give +wave=FILE");
    if (!$value$plusargs("from_ps=%f", from_ps) || !$value$plusargs("to_ps=%f", to_ps) || to_ps <= from_ps)
      $fatal(1, "eye_tb: give +from_ps=A +to_ps=B with B > A");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "eye_tb: cannot write %s", path);
    $fdisplay(fd, "time v");
    #1;
    $display("vrefh_v = %.6f", dut.vrefh);
    $display("vrefl_v = %.6f", dut.vrefl);
    t = from_ps;
    while (t <= to_ps) begin
      #(100);
      while (t <= to_ps && t <= $realtime - 1000) begin
        $fdisplay(fd, "%.6e %.6f", t * 1e-12, dut.channel.at(t));
        t += 1;
      end
    end
    $fclose(fd);
    $finish;
  end
  // verilator lint_on ZERODLY

endmodule
