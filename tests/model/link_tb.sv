// PRBS7 through the slice model with the lane's bench timing, checked symbol by symbol.
`timescale 1ps/1fs
module link_tb;

  localparam int PERIOD = 254;

  logic ck0 = 0, ck90 = 0, ck180 = 0, ck270 = 0, wck = 0, clk_word = 0;
  logic [3:0] d_up = 0, d_dn = 0, d_up_post = 0, d_dn_post = 0;
  logic [3:0] seg_en, pt_en;
  logic [1:0] tap_en;
  logic [6:0] zq_pu = 64, zq_pd = 64, dly = 64, code_h = 59, code_l = 68;
  logic [21:0] trim = 0;
  logic div_reset = 1;
  logic zq_cmp, ck2_i, ck2_q;
  logic q_uck0, q_uck1, q_lck0, q_lck1, q_ucb0, q_ucb1, q_lcb0, q_lcb1;

  slice_model dut (
    .ck0_in(ck0), .ck90_in(ck90), .ck180_in(ck180), .ck270_in(ck270), .wck,
    .d_up, .d_dn, .d_up_post, .d_dn_post, .seg_en, .tap_en, .pt_en, .zq_pu, .zq_pd,
    .zq_step(1'b0), .zq_swap(1'b0), .zq_clk(clk_word), .zq_cmp, .dly({dly[6], dly[6:4] ^ dly[5:3], dly[2:0]}), .code_h, .code_l,
    .trim_uck(trim), .trim_lck(trim), .trim_ucb(trim), .trim_lcb(trim), .cal(1'b0), .div_reset,
    .q_uck0, .q_uck1, .q_lck0, .q_lck1, .q_ucb0, .q_ucb1, .q_lcb0, .q_lcb1, .ck2_i, .ck2_q);

  // SYMBOLS
  int sent [PERIOD];

  initial begin
    bit [6:0] state;
    int value, pair;
    bit next;
    state = 7'h7F;
    for (int j = 0; j < PERIOD; j += 2) begin
      value = 0;
      for (int b = 0; b < 3; b++) begin
        next = state[6] ^ state[5];
        value = 2 * value + next;
        state = {state[5:0], next};
      end
      pair = value < 4 ? value : value + 1;
      sent[j] = pair / 3 - 1;
      sent[j + 1] = pair % 3 - 1;
    end
  end

  // SWING DECODER
  initial begin
    int swing, tap, main, term;
    swing = 7;
    tap = 0;
    void'($value$plusargs("swing=%d", swing));
    void'($value$plusargs("tap=%d", tap));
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
    void'($value$plusargs("code_h=%d", code_h));
    void'($value$plusargs("code_l=%d", code_l));
    void'($value$plusargs("dly=%d", dly));
  end

  // BENCH CLOCKS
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

  initial begin
    #285;
    forever begin
      wck = 1; #125;
      wck = 0; #125;
    end
  end

  initial #1500 div_reset = 0;

  // SERIALISER INPUTS
  int group = 0;

  always @(posedge ck0) begin
    for (int k = 0; k < 4; k++) begin
      int n, previous;
      n = sent[(4 * group + k) % PERIOD];
      previous = 4 * group + k > 0 ? sent[(4 * group + k - 1) % PERIOD] : 0;
      d_up[k] <= n >= 0;
      d_dn[k] <= n <= 0;
      d_up_post[k] <= previous >= 0;
      d_dn_post[k] <= previous <= 0;
    end
    group++;
  end

  // RECEIVE GEARBOX
  // The ckb demux's q0 moves on the same ck2_i edge, so its older value is taken here.
  int received = 0, errors = 0, offset = -1, undecided = 0;
  int early [400];

  function automatic int symbol(logic upper, logic lower);
    return upper && lower ? 1 : lower ? 0 : !upper ? -1 : 9;
  endfunction

  function automatic void take(int s);
    if (received < 400) begin
      early[received] = s;
    end else begin
      if (offset < 0) align();
      if (s != sent[(received + offset) % PERIOD]) errors++;
    end
    received++;
  endfunction

  function automatic void align();
    int best = 400;
    for (int shift = 0; shift < PERIOD; shift++) begin
      int wrong = 0;
      for (int n = 200; n < 400; n++) if (early[n] != sent[(n + shift) % PERIOD]) wrong++;
      if (wrong < best) begin
        best = wrong;
        offset = shift;
      end
    end
    undecided = best;
  endfunction

  always @(posedge ck2_i) begin
    take(symbol(q_ucb0, q_lcb0));
    take(symbol(q_uck0, q_lck0));
    take(symbol(q_ucb1, q_lcb1));
    take(symbol(q_uck1, q_lck1));
  end

  // RUN
  // verilator lint_off ZERODLY
  initial begin
    real stop_us;
    stop_us = 2.0;
    void'($value$plusargs("stop_us=%f", stop_us));
    #(stop_us * 1e6);
    $display("received = %0d", received);
    $display("symbol_errors = %0d", errors);
    $display("alignment_errors = %0d", undecided);
    if (received < 1000 || errors != 0 || undecided != 0) $fatal(1, "link_tb: FAIL");
    $display("link_tb: PASS");
    $finish;
  end
  // verilator lint_on ZERODLY

endmodule
